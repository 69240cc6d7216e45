.subckt clk_buf ckin ckout en vdd vss

* enable flop clocks
* en is retimed on the falling edge of ckin, so it only changes while ckin is low and the
* gate output is held high. no runt pulse can reach ckout.
xm1 ckin_bar ckin vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum, drives four latch gates
xm2 ckin_bar ckin vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum

* enable master, open while ckin high
xm3 en ckin master vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, en is static
xm4 en ckin_bar master vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xm5 master_bar master vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum, one latch load
xm6 master_bar master vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xm7 master_hold_p master_bar vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak keeper
xm8 master ckin master_hold_p vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak keeper
xm9 master ckin_bar master_hold_n vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak keeper
xm10 master_hold_n master_bar vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak keeper

* enable slave, open while ckin low
xm11 master_bar ckin_bar slave vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xm12 master_bar ckin slave vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xm13 enable slave vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum, drives the gate input
xm14 enable slave vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xm15 slave_hold_p enable vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak keeper
xm16 slave ckin_bar slave_hold_p vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak keeper
xm17 slave ckin slave_hold_n vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak keeper
xm18 slave_hold_n enable vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak keeper

* clock gate
xm19 gated_bar ckin vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ fanout of three into the first inverter
xm20 gated_bar enable vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matches the clock side
xm21 gated_bar ckin gate_stack vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ stacked pair, twice the inverter width
xm22 gate_stack enable vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ stacked pair

* driver chain
xm23 stage1 gated_bar vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ fanout of four
xm24 stage1 gated_bar vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ fanout of four
xm25 stage2 stage1 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 m=4 mult=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ fanout of four
xm26 stage2 stage1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 m=4 mult=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ fanout of four
xm27 ckout stage2 vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 m=10 mult=10 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ 47 ps rise (20 to 80 %) into 250 ff
xm28 ckout stage2 vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 m=10 mult=10 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 38 ps fall (20 to 80 %) into 250 ff

.ends
