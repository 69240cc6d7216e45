.subckt rx_bias iref pd ib_ctle ib_gain ib_dac ib_tail vdd vss

* reference diode and pmos mirror line
xref iref iref vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 20 ua at about 0.2 v overdrive
xnm ib_tail iref vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ copy of xref, feeds the pmos diode
xpd ib_tail ib_tail vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ pmos diode, 20 ua
xpdc ib_tail vdd sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ 0.2 pf, filters the mirror line

* power down
xpdi pdb pd vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ static inverter
xpdn pdb pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ static inverter

* front end currents, cut at the drains in power down
xctm ctm ib_tail vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1 nf=2 ad=1.45 as=2.9 pd=10.58 ps=14.16 $ 2.5x the diode, 50 ua
xcts ib_ctle pd ctm vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ switch, 20 mv at 50 ua
xgnm gnm ib_tail vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=1 nf=4 ad=2.9 as=3.63 pd=22.32 ps=25.9 $ 5x the diode, 100 ua
xgns ib_gain pd gnm vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=9.16 ps=12.64 $ switch, 20 mv at 100 ua

* dac unit current, a quarter of vdd across twelve reference resistor units
* The dac lines in the slicers hang from units of the same resistor, so a dac step is a fixed fraction
* of vdd at every corner and temperature. The loop keeps running in power down.
xrdt vdd vq vss sky130_fd_pr__res_xhigh_po_0p35 l=26 $ 150 kohm, three quarters of the divider
xrdb vq vss vss sky130_fd_pr__res_xhigh_po_0p35 l=8.75 $ 50 kohm
xot ot ib_tail vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 5 ua, a quarter of the diode
xo1 og vq ot vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ low threshold, keeps the tail out of triode at ss, -40 C
xo2 om vrep ot vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matched to xo1
xo3 om om vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ mirror load
xo4 og om vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ mirror load, output side
xoc og vdd sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ 1 pf, dominant pole of the loop
xrp vrep og vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ about 19 ua into the replica
xrr0 vrep r1 vss sky130_fd_pr__res_high_po_0p69 l=3.13 $ twelve units of the slicer reference resistor
xrr1 r1 r2 vss sky130_fd_pr__res_high_po_0p69 l=3.13 $ twelve units of the slicer reference resistor
xrr2 r2 r3 vss sky130_fd_pr__res_high_po_0p69 l=3.13 $ twelve units of the slicer reference resistor
xrr3 r3 r4 vss sky130_fd_pr__res_high_po_0p69 l=3.13 $ twelve units of the slicer reference resistor
xrr4 r4 r5 vss sky130_fd_pr__res_high_po_0p69 l=3.13 $ twelve units of the slicer reference resistor
xrr5 r5 r6 vss sky130_fd_pr__res_high_po_0p69 l=3.13 $ twelve units of the slicer reference resistor
xrr6 r6 r7 vss sky130_fd_pr__res_high_po_0p69 l=3.13 $ twelve units of the slicer reference resistor
xrr7 r7 r8 vss sky130_fd_pr__res_high_po_0p69 l=3.13 $ twelve units of the slicer reference resistor
xrr8 r8 r9 vss sky130_fd_pr__res_high_po_0p69 l=3.13 $ twelve units of the slicer reference resistor
xrr9 r9 r10 vss sky130_fd_pr__res_high_po_0p69 l=3.13 $ twelve units of the slicer reference resistor
xrr10 r10 r11 vss sky130_fd_pr__res_high_po_0p69 l=3.13 $ twelve units of the slicer reference resistor
xrr11 r11 vss vss sky130_fd_pr__res_high_po_0p69 l=3.13 $ twelve units of the slicer reference resistor
xdcm dcm og vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 m=8 mult=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ eight copies of xrp, 150 ua for the diode; at l = 4 the loop took over 50 ns to recover from the kicks through its drain

* dac unit gate line
* The diode is 256 dac unit cells, each a unit with its steering and enable switches closed. In power
* down the current is cut and the diode is opened from the gate line, so ib_dac keeps its charge.
xdcs dd pd dcm vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ switch, 150 ua
xdgn dd pdb ib_dac vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ closes the diode while running
xdgp dd pd ib_dac vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ closes the diode while running
xds dd vdd du vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=256 mult=256 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as a closed steering switch
xdu dc ib_dac vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 m=256 mult=256 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 256 dac unit cells, stiff against the enable kick of 3,300 units
xde du pdb dc vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=256 mult=256 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as a closed enable switch
xdc ib_dac vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20 $ 0.8 pf, holds the line
.ends
