.subckt dfe_phase inp inn ck h1_6 h1_5 h1_4 h1_3 h1_2 h1_1 h1_0 offp_6 offp_5 offp_4 offp_3 offp_2
+ offp_1 offp_0 offn_6 offn_5 offn_4 offn_3 offn_2 offn_1 offn_0 sel force pick d ib_dac vdd vss

* strongarm with nand sr latch, q = 1 when inp - inn exceeds the dac threshold
.subckt dfe_strongarm inp inn ck sp sn q vdd vss
xtail tail ck vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=6.32 $ switch, peak pair current in 40 ps
xinp sp inp tail vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=6.32 $ gm against about 8 ff gate load
xinn sn inn tail vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=6.32 $ matched to xinp
xregp rp rn sp vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ regeneration gm, light on sp
xregn rn rp sn vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ matched to xregp
xloadp rp rn vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ pulls the losing output back high
xloadn rn rp vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ matched to xloadp
xrstp rp ck vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ resets within the low half period
xrstn rn ck vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ resets within the low half period
xrstsp sp ck vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ precharges sp, clears dac charge
xrstsn sn ck vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ precharges sn, clears dac charge

* nand sr latch on the regeneration nodes
xsap1 q rp vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ small load on rp
xsap2 q qb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ minimum with margin
xsan1 q rp ks1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ stacked pair, small load on rp
xsan2 ks1 qb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ stacked pair
xsbp1 qb rn vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ mirror of the q side
xsbp2 qb q vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ mirror of the q side
xsbn1 qb rn ks2 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ mirror of the q side
xsbn2 ks2 q vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ mirror of the q side
.ends

* binary current dac, bits 0..5 sink from lo, bit 6 from hi
* Each bit is a stack of code switch, unit sources (m = weight) and a clock switch at the sources. The clock
* switches keep the same on-resistance per unit, so every bit sees the same degeneration as the bias diode.
.subckt dfe_dac lo hi ck b6 b5 b4 b3 b2 b1 b0 ib vss
xs0 lo b0 d0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, drain side
xu0 d0 ib u0 vss sky130_fd_pr__nfet_01v8 w=0.5 l=2 m=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ dac unit
xc0 u0 ck vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1.2 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ 8x the unit-8 resistance
xs1 lo b1 d1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, drain side
xu1 d1 ib u1 vss sky130_fd_pr__nfet_01v8 w=0.5 l=2 m=2 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ dac unit
xc1 u1 ck vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.6 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ 4x the unit-8 resistance
xs2 lo b2 d2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, drain side
xu2 d2 ib u2 vss sky130_fd_pr__nfet_01v8 w=0.5 l=2 m=4 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ dac unit
xc2 u2 ck vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ 2x the unit-8 resistance
xs3 lo b3 d3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, drain side
xu3 d3 ib u3 vss sky130_fd_pr__nfet_01v8 w=0.5 l=2 m=8 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ dac unit
xc3 u3 ck vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ reference switch, 8 units
xs4 lo b4 d4 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ drain side, 32 ua
xu4 d4 ib u4 vss sky130_fd_pr__nfet_01v8 w=0.5 l=2 m=16 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ dac unit
xc4 u4 ck vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ 2x the unit-8 width
xs5 lo b5 d5 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drain side, 64 ua
xu5 d5 ib u5 vss sky130_fd_pr__nfet_01v8 w=0.5 l=2 m=32 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ dac unit
xc5 u5 ck vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94 $ 4x the unit-8 width
xs6 hi b6 d6 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drain side, 128 ua
xu6 d6 ib u6 vss sky130_fd_pr__nfet_01v8 w=0.5 l=2 m=64 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ dac unit
xc6 u6 ck vss vss sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 ad=0.97 as=0.97 pd=7.3 ps=7.3 $ 8x the unit-8 width
.ends

* slicer p at +h1 + offp, slicer n at -h1 + offn
xsap inp inn ck spp snp qp vdd vss dfe_strongarm
xh1p snp snp ck h1_6 h1_5 h1_4 h1_3 h1_2 h1_1 h1_0 ib_dac vss dfe_dac
xoffp snp spp ck offp_6 offp_5 offp_4 offp_3 offp_2 offp_1 offp_0 ib_dac vss dfe_dac
xsan inp inn ck spn snn qn vdd vss dfe_strongarm
xh1n spn spn ck h1_6 h1_5 h1_4 h1_3 h1_2 h1_1 h1_0 ib_dac vss dfe_dac
xoffn snn spn ck offn_6 offn_5 offn_4 offn_3 offn_2 offn_1 offn_0 ib_dac vss dfe_dac

* select, force pins it to pick
xfip forceb force vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ static, minimum
xfin forceb force vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ static, minimum
xf1p nf1 force vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ static, minimum
xf2p nf1 pick vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ static, minimum
xf1n nf1 force kf1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ static, minimum stack
xf2n kf1 pick vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ static, minimum stack
xg1p ns1 forceb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ sel path, sets hold delay
xg2p ns1 sel vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ sel path, sets hold delay
xg1n ns1 sel kg1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ sel path, sets hold delay
xg2n kg1 forceb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ sel path, sets hold delay
xe1p s nf1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ drives two mux gates
xe2p s ns1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ drives two mux gates
xe1n s ns1 ke1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ drives two mux gates
xe2n ke1 nf1 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ drives two mux gates
xsbp sb s vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ one mux gate
xsbn sb s vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ one mux gate

* mux, m = qp when s = 1
xm1p nm1 qp vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ decision path
xm2p nm1 s vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ decision path
xm1n nm1 qp km1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ decision path
xm2n km1 s vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ decision path
xm3p nm2 qn vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ decision path
xm4p nm2 sb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ decision path
xm3n nm2 qn km2 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ decision path
xm4n km2 sb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ decision path
xm5p m nm1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ drives the latch input
xm6p m nm2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ drives the latch input
xm5n m nm1 km3 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ drives the latch input
xm6n km3 nm2 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ drives the latch input

* retiming latch, transparent while ck is low
xckp ckb ck vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ local inverse clock, four gates
xckn ckb ck vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ local inverse clock, four gates
xtin la ckb m vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ input gate, minimum
xtip la ck m vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ input gate, minimum
xl1p lb la vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ storage inverter
xl1n lb la vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ storage inverter
xl2p lf lb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ weak keeper
xl2n lf lb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ weak keeper
xtfn la ck lf vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ feedback gate, minimum
xtfp la ckb lf vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ feedback gate, minimum
xdp d lb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives sel of the other phase and demux
xdn d lb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives sel of the other phase and demux
.ends
