.subckt err_slicer inp inn ck h1_6 h1_5 h1_4 h1_3 h1_2 h1_1 h1_0 hsign dlev_7 dlev_6 dlev_5 dlev_4
+ dlev_3 dlev_2 dlev_1 dlev_0 off_6 off_5 off_4 off_3 off_2 off_1 off_0 e ib_dac vdd vss

* strongarm with nand sr latch, q = 1 when inp - inn exceeds the dac threshold
.subckt err_strongarm inp inn ck sp sn q vdd vss
xtail tail ck vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ switch, sets the integration time
xinp sp inp tail vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ gm against a light input load
xinn sn inn tail vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matched to xinp
xregp rp rn sp vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ regeneration gm, light on sp
xregn rn rp sn vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matched to xregp
xloadp rp rn vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ pulls the losing output back high
xloadn rn rp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matched to xloadp
xrstp rp ck vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ resets within the low half period
xrstn rn ck vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ resets within the low half period
xrstsp sp ck vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ carries the dac share left in reset
xrstsn sn ck vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ carries the dac share left in reset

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

* binary current dac, bits 0..5 sink from low, bit 6 from high
* Unit drains stay on their node and the code and enable switches sit at the sources, so the load on the
* steering node does not change with the code. Both switches keep one on-resistance per unit, so every bit
* sees the degeneration of the bias diode. Twin units with their code switch held off balance the two sides.
.subckt err_dac low lowtwin high hightwin en b6 b5 b4 b3 b2 b1 b0 ib vss
xu0 low ib u0 vss sky130_fd_pr__nfet_01v8 w=1 l=1 m=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ dac unit
xt0 lowtwin ib t0 vss sky130_fd_pr__nfet_01v8 w=1 l=1 m=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ load twin of xu0
xs0 u0 b0 c0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.6 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ code, 4x the unit-4 resistance
xo0 t0 vss vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.6 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ twin code switch, held off
xe0 c0 en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.6 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ enable, 4x the unit-4 resistance
xu1 low ib u1 vss sky130_fd_pr__nfet_01v8 w=1 l=1 m=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ dac unit
xt1 lowtwin ib t1 vss sky130_fd_pr__nfet_01v8 w=1 l=1 m=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ load twin of xu1
xs1 u1 b1 c1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ code, 2x the unit-4 resistance
xo1 t1 vss vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ twin code switch, held off
xe1 c1 en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ enable, 2x the unit-4 resistance
xu2 low ib u2 vss sky130_fd_pr__nfet_01v8 w=1 l=1 m=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ dac unit
xt2 lowtwin ib t2 vss sky130_fd_pr__nfet_01v8 w=1 l=1 m=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ load twin of xu2
xs2 u2 b2 c2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ code, minimum, unit-4 reference
xo2 t2 vss vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ twin code switch, held off
xe2 c2 en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ enable, minimum, unit-4 reference
xu3 low ib u3 vss sky130_fd_pr__nfet_01v8 w=1 l=1 m=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ dac unit
xt3 lowtwin ib t3 vss sky130_fd_pr__nfet_01v8 w=1 l=1 m=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ load twin of xu3
xs3 u3 b3 c3 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ code, same as the bias diode
xo3 t3 vss vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ twin code switch, held off
xe3 c3 en vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ enable, same as the bias diode
xu4 low ib u4 vss sky130_fd_pr__nfet_01v8 w=1 l=1 m=16 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ dac unit
xt4 lowtwin ib t4 vss sky130_fd_pr__nfet_01v8 w=1 l=1 m=16 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ load twin of xu4
xs4 u4 b4 c4 vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94 $ code, 2x the unit-8 width
xo4 t4 vss vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94 $ twin code switch, held off
xe4 c4 en vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94 $ enable, 2x the unit-8 width
xu5 low ib u5 vss sky130_fd_pr__nfet_01v8 w=1 l=1 m=32 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ dac unit
xt5 lowtwin ib t5 vss sky130_fd_pr__nfet_01v8 w=1 l=1 m=32 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ load twin of xu5
xs5 u5 b5 c5 vss sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 ad=0.97 as=0.97 pd=7.3 ps=7.3 $ code, 4x the unit-8 width
xo5 t5 vss vss vss sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 ad=0.97 as=0.97 pd=7.3 ps=7.3 $ twin code switch, held off
xe5 c5 en vss vss sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 ad=0.97 as=0.97 pd=7.3 ps=7.3 $ enable, 4x the unit-8 width
xu6 high ib u6 vss sky130_fd_pr__nfet_01v8 w=1 l=1 m=64 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ dac unit
xt6 hightwin ib t6 vss sky130_fd_pr__nfet_01v8 w=1 l=1 m=64 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ load twin of xu6
xs6 u6 b6 c6 vss sky130_fd_pr__nfet_01v8 w=6.72 l=0.15 nf=2 ad=0.97 as=1.95 pd=7.3 ps=14.6 $ code, 8x the unit-8 width
xo6 t6 vss vss vss sky130_fd_pr__nfet_01v8 w=6.72 l=0.15 nf=2 ad=0.97 as=1.95 pd=7.3 ps=14.6 $ twin code switch, held off
xe6 c6 en vss vss sky130_fd_pr__nfet_01v8 w=6.72 l=0.15 nf=2 ad=0.97 as=1.95 pd=7.3 ps=14.6 $ enable, 8x the unit-8 width
.ends

* most significant dlev bit, 128 units
.subckt err_dac128 low lowtwin en b ib vss
xu low ib u vss sky130_fd_pr__nfet_01v8 w=1 l=1 m=128 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ dac unit
xt lowtwin ib t vss sky130_fd_pr__nfet_01v8 w=1 l=1 m=128 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ load twin of xu
xs u b c vss sky130_fd_pr__nfet_01v8 w=13.44 l=0.15 nf=4 ad=1.95 as=2.44 pd=15 ps=18.4 $ code, 16x the unit-8 width
xo t vss vss vss sky130_fd_pr__nfet_01v8 w=13.44 l=0.15 nf=4 ad=1.95 as=2.44 pd=15 ps=18.4 $ twin code switch, held off
xe c en vss vss sky130_fd_pr__nfet_01v8 w=13.44 l=0.15 nf=4 ad=1.95 as=2.44 pd=15 ps=18.4 $ enable, 16x the unit-8 width
.ends

* dac enable, held high while ck toggles
* The dac currents run continuously while the clock runs and are steered to vdd during reset, so the steering
* nodes hold their level across the clock. en is recharged on every high phase of ck and bled by a long device,
* so the dacs switch off about 100 ns after ck stops low.
xenp en ckb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ recharges en in one cycle
xenl en ib_dac vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ bleeds under 1 ua
xen1p enb en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ buffer, fanout four
xen1n enb en vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ buffer, fanout four
xen2p dacen enb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=6.32 $ 80 ff of enable gates in 100 ps
xen2n dacen enb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 80 ff of enable gates in 100 ps

* h1 sign, enables the h1 sub-dac on one side only
xhip hsignb hsign vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ static inverter
xhin hsignb hsign vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ static inverter
xa1p npos hsign vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ static nand
xa2p npos dacen vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ static nand
xa1n npos hsign ka1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ static nand
xa2n ka1 dacen vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ static nand
xa3p enpos npos vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 20 ff of enable gates
xa3n enpos npos vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 20 ff of enable gates
xb1p nneg hsignb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ static nand
xb2p nneg dacen vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ static nand
xb1n nneg hsignb kb1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ static nand
xb2n kb1 dacen vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ static nand
xb3p enneg nneg vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 20 ff of enable gates
xb3n enneg nneg vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 20 ff of enable gates

* steering bias
* The steering devices sit at a fixed gate level vh (about 1.05 V), which holds the steering nodes near 0.6 V,
* below the integration nodes until regeneration, so the dac capacitance never discharges into them. During
* reset a wider dump device with its gate at vh takes most of the dac current to vdd.
xvhs vh vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ about 10 ua, kept on in idle
xvhd vh vh vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ diode sets vh near 1.05 v
xvhc vh vss sky130_fd_pr__cap_mim_m3_1 w=16 l=16 $ 0.5 pf, absorbs the dump gate charge
xdgu dg ck vh vh sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=6.32 $ own well at vh, 60 ff of dump gates
xdgd dg ck vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ grounds them with the clock edge

* slicer at dlev +- h1 + off
xsa inp inn ck sp sn e vdd vss err_strongarm
xcasp sp vh csp vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ cascode, 1.6 ma at the largest code
xcasn sn vh csn vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matched to xcasp
xdmpp vdd dg csp vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 nf=4 ad=1.16 as=1.45 pd=9.16 ps=11.6 $ 4x the cascode, takes most of the reset current
xdmpn vdd dg csn vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 nf=4 ad=1.16 as=1.45 pd=9.16 ps=11.6 $ 4x the cascode, takes most of the reset current
xdlev csn csp csn csp dacen dlev_6 dlev_5 dlev_4 dlev_3 dlev_2 dlev_1 dlev_0 ib_dac vss err_dac
xdlev7 csn csp dacen dlev_7 ib_dac vss err_dac128
xh1pos csn csp csn csp enpos h1_6 h1_5 h1_4 h1_3 h1_2 h1_1 h1_0 ib_dac vss err_dac
xh1neg csp csn csp csn enneg h1_6 h1_5 h1_4 h1_3 h1_2 h1_1 h1_0 ib_dac vss err_dac
xoff csn csp csp csn dacen off_6 off_5 off_4 off_3 off_2 off_1 off_0 ib_dac vss err_dac

* inverse clock
xckp ckb ck vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives the enable recharge gate
xckn ckb ck vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ drives the enable recharge gate
.ends
