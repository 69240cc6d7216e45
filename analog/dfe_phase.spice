.subckt dfe_phase inp inn ck h1_6 h1_5 h1_4 h1_3 h1_2 h1_1 h1_0 offp_6 offp_5 offp_4 offp_3 offp_2
+ offp_1 offp_0 offn_6 offn_5 offn_4 offn_3 offn_2 offn_1 offn_0 sel force pick d pd ib_dac vdd vss

* strongarm with sr latch, q = 1 when inp - inn exceeds refp - refn
* The reference pair equals the input pair and has an equal current-source tail, so the threshold is
* refp - refn whatever the common mode of either pair. A switch tail would start the integration in weak
* inversion, where a 20 mV common-mode difference moved the threshold gain by 14%.
.subckt dfe_strongarm inp inn refp refn ck tb sp sn q vdd vss
xswi si ck vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=4 ad=1.16 as=1.45 pd=9.16 ps=11.6 $ tail switch, input pair
xcsi tail tb si vss sky130_fd_pr__nfet_01v8 w=16 l=0.5 nf=4 ad=2.32 as=2.9 pd=18.32 ps=22.9 $ 600 ua, sixteen times the bias diode, for the decision delay
xswr sr ck vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=4 ad=1.16 as=1.45 pd=9.16 ps=11.6 $ tail switch, reference pair
xcsr tailr tb sr vss sky130_fd_pr__nfet_01v8 w=16 l=0.5 nf=4 ad=2.32 as=2.9 pd=18.32 ps=22.9 $ matched to xcsi
xinp sp inp tail vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ gm against a light input load
xinn sn inn tail vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matched to xinp
xrfp sn refp tailr vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ reference pair, equal to the input pair
xrfn sp refn tailr vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matched to xrfp
xregp rp rn sp vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ regeneration gm, light on sp
xregn rn rp sn vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matched to xregp
xloadp rp rn vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ pulls the losing output back high
xloadn rn rp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matched to xloadp
xrstp rp ck vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ resets within the low half period
xrstn rn ck vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ resets within the low half period
xrstsp sp ck vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ resets the integration node fully, 0.25 steps of memory against 0.65 at w = 1
xrstsn sn ck vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matched to xrstsp
xeqs sp ck sn vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ equalises sp and sn in reset, so no decision leaves a difference behind
xeqr rp ck rn vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ equalises rp and rn in reset, see below
* rpb and rnb fall late in reset through their 0.42 um nmos and pull the output that was low back down through
* the buffer's gate capacitance and the wiring. On the drawn block at ss that left rp and rn up to 6 mV apart at
* the next clock edge, by the last decision, and about 1.3 steps of threshold memory. xeqr removes it.
* buffers keep the load on rp and rn the same whatever the latch holds
* A nand latch on rp and rn loaded them by its state and gave the threshold 15 mV of hysteresis.
xbpp rpb rp vdd vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 nf=2 ad=0.49 as=0.97 pd=3.94 ps=5.1 $ raises rpb early in the fall of rp, into the run to the latch
xbpn rpb rp vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, rpb falls only in reset
xbnp rnb rn vdd vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 nf=2 ad=0.49 as=0.97 pd=3.94 ps=5.1 $ matched to xbpp
xbnn rnb rn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ matched to xbpn
xcpp rpc rpb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ minimum, ql is off the decision path
xcpn rpc rpb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, ql is off the decision path
xcnp rnc rnb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ matched to xcpp
xcnn rnc rnb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ matched to xcpn

* sr latch, each output driven both ways from the buffers
* ql rises through one pmos on rpc and falls through one nmos on rnb, so neither edge waits for the other
* output as in a nor latch, whose stacked pull-up took about 230 ps at ss. The weak inverter pair only
* holds the state while rpc and rnc are high and rpb and rnb low.
xsup ql rpc vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ sets ql
xsdn ql rnb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ resets ql
xsbup qb rnc vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ mirror of the ql side
xsbdn qb rpb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=2 ad=0.58 as=0.29 pd=5.16 ps=2.58 $ also drives the output inverter
xkp ql qb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ keeper, weak against the drivers
xkn ql qb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ keeper, weak against the drivers
xkbp qb ql vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ keeper, weak against the drivers
xkbn qb ql vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ keeper, weak against the drivers
* q is buffered from qb, so the mux load never reaches the latch nodes
* With q on a latch node only the keepers held it while the strongarm reset, and charging m through the
* pass gates pulled q from 1.71 to 1.42 V at ss. xqn2 pulls q down on rnb a stage before qb rises and
* overcomes xqp for that stage only, which saved about 25 ps on a falling decision at ss on the schematic.
xqp q qb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=6.32 $ drives the mux pass gates and m
xqn q qb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives the mux pass gates and m
xqn2 q rnb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16 $ falling decision ahead of qb
.ends

* binary current dac steering unit currents between the two reference lines
* A unit sinks from up when its bit is 1 and from down when it is 0, so the sum on both lines and their
* common mode stay fixed. Every unit cell is a unit, an enable switch and two steering switches, as are
* the cells of the bias diode in rx_bias. The signed dac steers bit 6 the other way, as two's complement.
.subckt dfe_dac up down en b6 b5 b4 b3 b2 b1 b0 ib vdd vss
xi0p bb0 b0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ bit inverter
xi0n bb0 b0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ bit inverter
xu0 c0 ib vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ unit cells as the bias diode
xe0 u0 en c0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ enable, one per unit cell
xa0 up b0 u0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ steering, one per unit cell
xb0 down bb0 u0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ steering, one per unit cell
xi1p bb1 b1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ bit inverter
xi1n bb1 b1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ bit inverter
xu1 c1 ib vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 m=2 mult=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ unit cells as the bias diode
xe1 u1 en c1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=2 mult=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ enable, one per unit cell
xa1 up b1 u1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=2 mult=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ steering, one per unit cell
xb1 down bb1 u1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=2 mult=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ steering, one per unit cell
xi2p bb2 b2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ bit inverter
xi2n bb2 b2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ bit inverter
xu2 c2 ib vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 m=4 mult=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ unit cells as the bias diode
xe2 u2 en c2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=4 mult=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ enable, one per unit cell
xa2 up b2 u2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=4 mult=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ steering, one per unit cell
xb2 down bb2 u2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=4 mult=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ steering, one per unit cell
xi3p bb3 b3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ bit inverter
xi3n bb3 b3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ bit inverter
xu3 c3 ib vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 m=8 mult=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ unit cells as the bias diode
xe3 u3 en c3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=8 mult=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ enable, one per unit cell
xa3 up b3 u3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=8 mult=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ steering, one per unit cell
xb3 down bb3 u3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=8 mult=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ steering, one per unit cell
xi4p bb4 b4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ bit inverter
xi4n bb4 b4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ bit inverter
xu4 c4 ib vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 m=16 mult=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ unit cells as the bias diode
xe4 u4 en c4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=16 mult=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ enable, one per unit cell
xa4 up b4 u4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=16 mult=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ steering, one per unit cell
xb4 down bb4 u4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=16 mult=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ steering, one per unit cell
xi5p bb5 b5 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ bit inverter
xi5n bb5 b5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ bit inverter
xu5 c5 ib vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 m=32 mult=32 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ unit cells as the bias diode
xe5 u5 en c5 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=32 mult=32 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ enable, one per unit cell
xa5 up b5 u5 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=32 mult=32 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ steering, one per unit cell
xb5 down bb5 u5 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=32 mult=32 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ steering, one per unit cell
xi6p bb6 b6 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ bit inverter
xi6n bb6 b6 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ bit inverter
xu6 c6 ib vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 m=64 mult=64 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ unit cells as the bias diode
xe6 u6 en c6 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=64 mult=64 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ enable, one per unit cell
xa6 up b6 u6 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=64 mult=64 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ steering, one per unit cell
xb6 down bb6 u6 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=64 mult=64 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ steering, one per unit cell
.ends

.subckt dfe_sdac up down en b6 b5 b4 b3 b2 b1 b0 ib vdd vss
xi0p bb0 b0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ bit inverter
xi0n bb0 b0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ bit inverter
xu0 c0 ib vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ unit cells as the bias diode
xe0 u0 en c0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ enable, one per unit cell
xa0 up b0 u0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ steering, one per unit cell
xb0 down bb0 u0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ steering, one per unit cell
xi1p bb1 b1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ bit inverter
xi1n bb1 b1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ bit inverter
xu1 c1 ib vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 m=2 mult=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ unit cells as the bias diode
xe1 u1 en c1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=2 mult=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ enable, one per unit cell
xa1 up b1 u1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=2 mult=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ steering, one per unit cell
xb1 down bb1 u1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=2 mult=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ steering, one per unit cell
xi2p bb2 b2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ bit inverter
xi2n bb2 b2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ bit inverter
xu2 c2 ib vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 m=4 mult=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ unit cells as the bias diode
xe2 u2 en c2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=4 mult=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ enable, one per unit cell
xa2 up b2 u2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=4 mult=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ steering, one per unit cell
xb2 down bb2 u2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=4 mult=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ steering, one per unit cell
xi3p bb3 b3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ bit inverter
xi3n bb3 b3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ bit inverter
xu3 c3 ib vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 m=8 mult=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ unit cells as the bias diode
xe3 u3 en c3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=8 mult=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ enable, one per unit cell
xa3 up b3 u3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=8 mult=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ steering, one per unit cell
xb3 down bb3 u3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=8 mult=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ steering, one per unit cell
xi4p bb4 b4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ bit inverter
xi4n bb4 b4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ bit inverter
xu4 c4 ib vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 m=16 mult=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ unit cells as the bias diode
xe4 u4 en c4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=16 mult=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ enable, one per unit cell
xa4 up b4 u4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=16 mult=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ steering, one per unit cell
xb4 down bb4 u4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=16 mult=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ steering, one per unit cell
xi5p bb5 b5 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ bit inverter
xi5n bb5 b5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ bit inverter
xu5 c5 ib vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 m=32 mult=32 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ unit cells as the bias diode
xe5 u5 en c5 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=32 mult=32 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ enable, one per unit cell
xa5 up b5 u5 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=32 mult=32 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ steering, one per unit cell
xb5 down bb5 u5 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=32 mult=32 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ steering, one per unit cell
xi6p bb6 b6 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ bit inverter
xi6n bb6 b6 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ bit inverter
xu6 c6 ib vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 m=64 mult=64 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ unit cells as the bias diode
xe6 u6 en c6 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=64 mult=64 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ enable, one per unit cell
xa6 down b6 u6 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=64 mult=64 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ steering, one per unit cell
xb6 up bb6 u6 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=64 mult=64 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ steering, one per unit cell
.ends


* dac enable, held high while ck toggles and low in power down
* en is recharged on every high phase of ck and bled by a long device, so the dac currents stop about
* 100 ns after ck stops low. In power down ib_dac floats and the bleed is off, so pd cuts the recharge and
* holds en low itself.
xens en pd ken vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.29 pd=4.58 ps=2.58 $ cuts the recharge in power down, as wide as xenp
xenp ken ckb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.29 as=0.58 pd=2.58 ps=4.58 $ recharges en in one cycle
xenl en ib_dac vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ bleeds under 1 ua
xenz en pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, holds en low in power down
xen1p enb en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ buffer, fanout four
xen1n enb en vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ buffer, fanout four
xen2p dacen enb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=6.32 $ 80 ff of enable gates in 100 ps
xen2n dacen enb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 80 ff of enable gates in 100 ps

* tail bias, the current-source gate line of the slicer tails
xtu tbe ib_dac vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 m=16 mult=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ sixteen dac units, 9 ua
xte tbg dacen tbe vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=16 mult=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ stops the tails with the dacs
xtp tbg tbg vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ pmos diode
xtm tb tbg vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 m=4 mult=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ four copies, 37 ua
xtd tb tb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ diode, a quarter of a tail
xtc tb vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ 0.2 pf, holds the line against tail kicks

* slicer p at +h1 + offp
* Each reference line hangs from a unit resistor of the kind that sets the unit current in rx_bias, so
* the step and the common mode are fractions of vdd at every corner.
xsap inp inn refpp refnp ck tb spp snp qp vdd vss dfe_strongarm
xrcp vdd tp vss sky130_fd_pr__res_high_po_0p69 l=3.13 $ common-mode drop, one unit
xrpp tp refpp vss sky130_fd_pr__res_high_po_0p69 l=3.13 $ one unit, a step is two unit currents through it
xrnp tp refnp vss sky130_fd_pr__res_high_po_0p69 l=3.13 $ matches xrpp
xcpp refpp vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ 0.2 pf, holds the line against kickback
xcnp refnp vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ matches xcpp
xh1p refnp refpp dacen h1_6 h1_5 h1_4 h1_3 h1_2 h1_1 h1_0 ib_dac vdd vss dfe_dac
xoffp refnp refpp dacen offp_6 offp_5 offp_4 offp_3 offp_2 offp_1 offp_0 ib_dac vdd vss dfe_sdac
xmsp refnp vdd mp vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=126 mult=126 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ closed steering switch
xmup cp ib_dac vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 m=126 mult=126 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ centres h1 and offp at code zero
xmep mp dacen cp vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=126 mult=126 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ enable, one per unit cell

* slicer n at -h1 + offn
xsan inp inn refpn refnn ck tb spn snn qn vdd vss dfe_strongarm
xrcn vdd tn vss sky130_fd_pr__res_high_po_0p69 l=3.13 $ common-mode drop, one unit
xrpn tn refpn vss sky130_fd_pr__res_high_po_0p69 l=3.13 $ one unit, a step is two unit currents through it
xrnn tn refnn vss sky130_fd_pr__res_high_po_0p69 l=3.13 $ matches xrpn
xcpn refpn vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ 0.2 pf, holds the line against kickback
xcnn refnn vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ matches xcpn
xh1n refpn refnn dacen h1_6 h1_5 h1_4 h1_3 h1_2 h1_1 h1_0 ib_dac vdd vss dfe_dac
xoffn refnn refpn dacen offn_6 offn_5 offn_4 offn_3 offn_2 offn_1 offn_0 ib_dac vdd vss dfe_sdac
xmsn refpn vdd mn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=128 mult=128 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ closed steering switch
xmun cn ib_dac vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 m=128 mult=128 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ centres -h1 and offn at code zero
xmen mn dacen cn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=128 mult=128 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ enable, one per unit cell


* select, force pins it to pick
* The select nands are two stacks each and the sb inverter 2 / 4 um, because s, sb and ns1 carry 7 to 9 fF of
* wiring from the control row to the mux; with 0.84 um gates s took 440 ps to 90% after sel at ss, -40 C.
xfip forceb force vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ static, minimum
xfin forceb force vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ static, minimum
xf1p nf1 force vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ static, minimum
xf2p nf1 pick vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ static, minimum
xf1n nf1 force kf1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ static, minimum stack
xf2n kf1 pick vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ static, minimum stack
xg1p ns1 forceb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=2 ad=1.16 as=0.58 pd=6.32 ps=4.58 $ sel path, sets hold delay
xg2p ns1 sel vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=2 ad=1.16 as=0.58 pd=6.32 ps=4.58 $ sel path, sets hold delay
xg1n ns1 sel kg1 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ sel path, two stacks
xg2n kg1 forceb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ sel path, two stacks
xg3n ns1 sel kg2 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ sel path, two stacks
xg4n kg2 forceb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ sel path, two stacks
xe1p s nf1 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=2 ad=1.16 as=0.58 pd=6.32 ps=4.58 $ drives two mux gates and the sb inverter
xe2p s ns1 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=2 ad=1.16 as=0.58 pd=6.32 ps=4.58 $ drives two mux gates and the sb inverter
xe1n s ns1 ke1 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ two stacks
xe2n ke1 nf1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ two stacks
xe3n s ns1 ke2 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ two stacks
xe4n ke2 nf1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ two stacks
xsbp sb s vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=6.32 $ two pass gates
xsbn sb s vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ two pass gates

* mux, m = qp when s = 1
* Pass gates in place of two nand stages save about 70 ps at ss. m drives only the gates of the retiming
* latch's clocked input inverter, and qp and qn are driven statically through every phase of ck.
xm1n m s qp vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ decision path
xm1p m sb qp vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ decision path
xm2n m sb qn vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ decision path
xm2p m s qn vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ decision path

* retiming latch, transparent while ck is low, la = not m
xckp ckb ck vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=6.32 $ inverse clock, sets when la can fall
xckn ckb ck vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ inverse clock, sets when la can fall
* The clocked input inverter is two stacks. With one, la carried 7.6 fF of wiring and the d driver's gates
* and reached its 10% band 960 ps after the sampling edge at ss, 105 C, 40 ps before the latch closed.
xtin la ckb ktn vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ clocked input inverter, first stack
xtdn ktn m vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ clocked input inverter, first stack
xtip la ck ktp vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ clocked input inverter, first stack
xtdp ktp m vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ clocked input inverter, first stack
xtin2 la ckb ktn2 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ second stack, la within its band in time
xtdn2 ktn2 m vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ second stack, la within its band in time
xtip2 la ck ktp2 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ second stack, la within its band in time
xtdp2 ktp2 m vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ second stack, la within its band in time
xl1p lb la vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ storage inverter
xl1n lb la vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ storage inverter
xl2p lf lb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ weak keeper
xl2n lf lb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ weak keeper
xtfn la ck lf vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ feedback gate, minimum
xtfp la ckb lf vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ feedback gate, minimum
xdp d la vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=3 ad=1.16 as=0.87 pd=6.32 ps=5.74 $ about 40 fF of sel, demux and wiring, within its band 100 ps before the latch closes at ss
xdn d la vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=2 ad=0.435 as=0.87 pd=3.58 ps=5.16 $ about 40 fF of sel, demux and wiring, within its band 100 ps before the latch closes at ss
.ends
