.subckt err_slicer inp inn ck h1_6 h1_5 h1_4 h1_3 h1_2 h1_1 h1_0 hsign dlev_7 dlev_6 dlev_5 dlev_4
+ dlev_3 dlev_2 dlev_1 dlev_0 off_6 off_5 off_4 off_3 off_2 off_1 off_0 e pd ib_dac vdd vss

* strongarm with sr latch, q = 1 when inp - inn exceeds refp - refn
* The reference pair equals the input pair and has an equal current-source tail, so the threshold is
* refp - refn whatever the common mode of either pair. A switch tail would start the integration in weak
* inversion, where a 20 mV common-mode difference moved the threshold gain by 14%.
.subckt err_strongarm inp inn refp refn ck tb sp sn q vdd vss
xswi si ck vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=4 ad=1.16 as=1.45 pd=9.16 ps=11.6 $ tail switch, input pair
xcsi tail tb si vss sky130_fd_pr__nfet_01v8 w=16 l=0.5 nf=4 ad=2.32 as=2.9 pd=18.32 ps=22.9 $ 600 ua as in the data slicers, so all six sample at the same instant
xswr sr ck vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=4 ad=1.16 as=1.45 pd=9.16 ps=11.6 $ tail switch, reference pair
xcsr tailr tb sr vss sky130_fd_pr__nfet_01v8 w=16 l=0.5 nf=4 ad=2.32 as=2.9 pd=18.32 ps=22.9 $ matched to xcsi
xinp sp inp tail vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ equal to the data slicers' pair, linear to 600 mV at this tail current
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
* tails equalised in reset
* The tails of the two pairs float in reset and kept up to 7 mV of the last decision between them, which the
* pairs turned into an offset that grew with the code. The switch opens one inverter delay into integration.
xeqt tail ckb tailr vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ shorts tail and tailr while ck is low
xckp ckb ck vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ local inverse clock
xckn ckb ck vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ local inverse clock
* buffers keep the load on rp and rn the same whatever the latch holds
* A nand latch on rp and rn loaded them by its state and gave the threshold 15 mV of hysteresis.
xbpp rpb rp vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ minimum, equal load on rp
xbpn rpb rp vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, equal load on rp
xbnp rnb rn vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ matched to xbpp
xbnn rnb rn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ matched to xbpn

* nor sr latch, set by rpb and reset by rnb
xsap1 ks1 rnb vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94 $ stacked pair, twice the nmos
xsap2 q qb ks1 vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94 $ stacked pair
xsan1 q rnb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum
xsan2 q qb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum
xsbp1 ks2 rpb vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94 $ mirror of the q side
xsbp2 qb q ks2 vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94 $ mirror of the q side
xsbn1 qb rpb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ mirror of the q side
xsbn2 qb q vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ mirror of the q side
.ends

* binary current dac steering unit currents between the two reference lines
* A unit sinks from up when its bit is 1 and from down when it is 0, so the sum on both lines and their
* common mode stay fixed. Every unit cell is a unit, an enable switch and two steering switches, as are
* the cells of the bias diode in rx_bias. The signed dac steers bit 6 the other way, as two's complement.
.subckt err_dac up down en b6 b5 b4 b3 b2 b1 b0 ib vdd vss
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

.subckt err_sdac up down en b6 b5 b4 b3 b2 b1 b0 ib vdd vss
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

* h1 sign, a pass-gate mux a bit inverts the h1 code with hsign low
xhsp hsignb hsign vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ static inverter
xhsn hsignb hsign vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ static inverter
xhi0p h1b_0 h1_0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ static inverter
xhi0n h1b_0 h1_0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ static inverter
xht0n g_0 hsign h1_0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ passes h1 with hsign high
xht0p g_0 hsignb h1_0 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ passes h1 with hsign high
xhf0n g_0 hsignb h1b_0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ passes h1b with hsign low
xhf0p g_0 hsign h1b_0 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ passes h1b with hsign low
xhi1p h1b_1 h1_1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ static inverter
xhi1n h1b_1 h1_1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ static inverter
xht1n g_1 hsign h1_1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ passes h1 with hsign high
xht1p g_1 hsignb h1_1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ passes h1 with hsign high
xhf1n g_1 hsignb h1b_1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ passes h1b with hsign low
xhf1p g_1 hsign h1b_1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ passes h1b with hsign low
xhi2p h1b_2 h1_2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ static inverter
xhi2n h1b_2 h1_2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ static inverter
xht2n g_2 hsign h1_2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ passes h1 with hsign high
xht2p g_2 hsignb h1_2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ passes h1 with hsign high
xhf2n g_2 hsignb h1b_2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ passes h1b with hsign low
xhf2p g_2 hsign h1b_2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ passes h1b with hsign low
xhi3p h1b_3 h1_3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ static inverter
xhi3n h1b_3 h1_3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ static inverter
xht3n g_3 hsign h1_3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ passes h1 with hsign high
xht3p g_3 hsignb h1_3 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ passes h1 with hsign high
xhf3n g_3 hsignb h1b_3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ passes h1b with hsign low
xhf3p g_3 hsign h1b_3 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ passes h1b with hsign low
xhi4p h1b_4 h1_4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ static inverter
xhi4n h1b_4 h1_4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ static inverter
xht4n g_4 hsign h1_4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ passes h1 with hsign high
xht4p g_4 hsignb h1_4 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ passes h1 with hsign high
xhf4n g_4 hsignb h1b_4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ passes h1b with hsign low
xhf4p g_4 hsign h1b_4 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ passes h1b with hsign low
xhi5p h1b_5 h1_5 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ static inverter
xhi5n h1b_5 h1_5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ static inverter
xht5n g_5 hsign h1_5 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ passes h1 with hsign high
xht5p g_5 hsignb h1_5 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ passes h1 with hsign high
xhf5n g_5 hsignb h1b_5 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ passes h1b with hsign low
xhf5p g_5 hsign h1b_5 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ passes h1b with hsign low
xhi6p h1b_6 h1_6 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ static inverter
xhi6n h1b_6 h1_6 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ static inverter
xht6n g_6 hsign h1_6 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ passes h1 with hsign high
xht6p g_6 hsignb h1_6 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ passes h1 with hsign high
xhf6n g_6 hsignb h1b_6 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ passes h1b with hsign low
xhf6p g_6 hsign h1b_6 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ passes h1b with hsign low

* tail bias, the current-source gate line of the slicer tails
xtu tbe ib_dac vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 m=16 mult=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ sixteen dac units, 9 ua
xte tbg dacen tbe vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=16 mult=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ stops the tails with the dacs
xtp tbg tbg vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ pmos diode
xtm tb tbg vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 m=4 mult=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ four copies, 37 ua
xtd tb tb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ diode, a quarter of a tail
xtc tb vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ 0.2 pf, holds the line against tail kicks

* slicer at dlev +- h1 + off
* Both reference lines hang from unit resistors of the kind that sets the unit current in rx_bias. The
* common-mode drop is eight units in parallel because this slicer sinks 890 unit currents.
xsa inp inn refp refn ck tb sp sn q vdd vss err_strongarm
xrc0 vdd t vss sky130_fd_pr__res_high_po_0p69 l=3.13 $ common-mode drop, eight units in parallel
xrc1 vdd t vss sky130_fd_pr__res_high_po_0p69 l=3.13 $ common-mode drop, eight units in parallel
xrc2 vdd t vss sky130_fd_pr__res_high_po_0p69 l=3.13 $ common-mode drop, eight units in parallel
xrc3 vdd t vss sky130_fd_pr__res_high_po_0p69 l=3.13 $ common-mode drop, eight units in parallel
xrc4 vdd t vss sky130_fd_pr__res_high_po_0p69 l=3.13 $ common-mode drop, eight units in parallel
xrc5 vdd t vss sky130_fd_pr__res_high_po_0p69 l=3.13 $ common-mode drop, eight units in parallel
xrc6 vdd t vss sky130_fd_pr__res_high_po_0p69 l=3.13 $ common-mode drop, eight units in parallel
xrc7 vdd t vss sky130_fd_pr__res_high_po_0p69 l=3.13 $ common-mode drop, eight units in parallel
xrp t refp vss sky130_fd_pr__res_high_po_0p69 l=3.13 $ one unit, a step is two unit currents through it
xrn t refn vss sky130_fd_pr__res_high_po_0p69 l=3.13 $ matches xrp
* The lines carry 0.5 pF against the reference pair's kick, which grows with the code. At 1 pF they did not
* settle within the four cycles that the lane bench leaves after a 60-code step.
xcp refp vss sky130_fd_pr__cap_mim_m3_1 w=16 l=16 $ 0.5 pf
xcn refn vss sky130_fd_pr__cap_mim_m3_1 w=16 l=16 $ matches xcp
xdlev refn refp dacen dlev_6 dlev_5 dlev_4 dlev_3 dlev_2 dlev_1 dlev_0 ib_dac vdd vss err_dac
xd7p dlevb_7 dlev_7 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ bit inverter
xd7n dlevb_7 dlev_7 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ bit inverter
xad7 refn dlev_7 md7 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=128 mult=128 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ steering, one per unit cell
xbd7 refp dlevb_7 md7 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=128 mult=128 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ steering, one per unit cell
xud7 cd7 ib_dac vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 m=128 mult=128 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ dlev bit 7
xed7 md7 dacen cd7 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=128 mult=128 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ enable, one per unit cell
xh1 refn refp dacen g_6 g_5 g_4 g_3 g_2 g_1 g_0 ib_dac vdd vss err_dac
xoff refn refp dacen off_6 off_5 off_4 off_3 off_2 off_1 off_0 ib_dac vdd vss err_sdac
xsma refn vdd mma vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=254 mult=254 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ steering, one per unit cell
xuma cma ib_dac vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 m=254 mult=254 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ centres dlev at code zero
xema mma dacen cma vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=254 mult=254 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ enable, one per unit cell
xamh refn hsign mmh vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=127 mult=127 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ steering, one per unit cell
xbmh refp hsignb mmh vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=127 mult=127 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ steering, one per unit cell
xumh cmh ib_dac vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 m=127 mult=127 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ centres h1 at code zero
xemh mmh dacen cmh vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=127 mult=127 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ enable, one per unit cell

* inverse clock
xckp ckb ck vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=6.32 $ as in dfe_phase, sets when la can fall
xckn ckb ck vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as in dfe_phase, sets when la can fall

* retiming latch, transparent while ck is low, la = not q
* It copies the data slicers' latch, so e is held from the same instant as d and the demux can take both
* on the falling edge of ck.
xtin la ckb ktn vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ clocked input inverter, stacked
xtdn ktn q vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ clocked input inverter, stacked
xtip la ck ktp vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ clocked input inverter, stacked
xtdp ktp q vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ clocked input inverter, stacked
xl1p lb la vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ storage inverter
xl1n lb la vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ storage inverter
xl2p lf lb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ weak keeper
xl2n lf lb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ weak keeper
xtfn la ck lf vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ feedback gate, minimum
xtfp la ckb lf vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ feedback gate, minimum

* e driven through two minimum inverters
* e drives no select gates, so it moved only 47.1 ps after the error demux's master shut at ff, -40 C with
* the hold case's inputs (decision bench), under the 50 ps that every demux latch must keep. The pair
* delays it, as the demux align latch's input.
xwp late_b la vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ hold delay, minimum
xwn late_b la vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ hold delay, minimum
xvp late late_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ hold delay, minimum, slow into the driver's gates
xvn late late_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ hold delay, minimum, slow into the driver's gates
xdp e late vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=6.32 $ as the data slicers' d driver
xdn e late vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as the data slicers' d driver
.ends
