.subckt rx_ctle inp inn outp outn vcm cal ib_ctle pd vdd vss

* cal inverter
xmcip calb cal vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ logic only
xmcin calb cal vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ logic only

* series transmission gates, open while cal is high
* the pmos carries the signal at a 1.2 V common mode, so it is the wide half
xmspp inp cal gp vdd sky130_fd_pr__pfet_01v8 w=40 l=0.15 nf=8 ad=5.8 as=5.8 pd=49 ps=49 $ about 120 ohm at 1.2 V, pole far above 1 GHz
xmspn inp calb gp vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=1.45 pd=12 ps=12 $ helps near the low end of the input swing
xmsnp inn cal gn vdd sky130_fd_pr__pfet_01v8 w=40 l=0.15 nf=8 ad=5.8 as=5.8 pd=49 ps=49 $ matches xmspp
xmsnn inn calb gn vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=1.45 pd=12 ps=12 $ matches xmspn

* gate ties to vcm while cal is high
xmtpn gp cal vcm vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ only holds a dc level
xmtpp gp calb vcm vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ only holds a dc level
xmtnn gn cal vcm vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ only holds a dc level
xmtnp gn calb vcm vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ only holds a dc level

* input pair, drains crossed so the stage is non-inverting
xm1p outn gp sp vss sky130_fd_pr__nfet_01v8_lvt w=80 l=0.15 nf=16 ad=11.6 as=11.6 pd=98 ps=98 $ 1.0 mA at 12.5 uA/um keeps the tails out of triode at ss, -40 C
xm1n outp gn sn vss sky130_fd_pr__nfet_01v8_lvt w=80 l=0.15 nf=16 ad=11.6 as=11.6 pd=98 ps=98 $ matches xm1p

* degeneration
* xr2 and xc2 lower the degeneration from 550 to 250 ohm between about 80 and 180 MHz, a shelf on the
* host lane's slow skin-effect tail, so xcs peaks higher up and leaves more of h1 to the DFE
xrs sp sn vss sky130_fd_pr__res_high_po_1p41 l=1.18 $ 550 ohm, dc gain and the height of the boost
xcs sp sn sky130_fd_pr__cap_mim_m3_1 w=23 l=23 $ 1.06 pF, zero near 600 MHz on the shelf's 250 ohm
xr2 sp shelf vss sky130_fd_pr__res_high_po_1p41 l=0.75 $ 450 ohm, sets the shelf's 250 ohm with xrs
xc2 shelf sn sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6 $ 2.0 pF, shelf from 80 MHz, on the pole of the lane's tail

* loads
xrlp vdd outp vss sky130_fd_pr__res_high_po_5p73 l=4.56 $ 331 ohm, the drop of 265 ohm at 25 units
xrln vdd outn vss sky130_fd_pr__res_high_po_5p73 l=4.56 $ matches xrlp

* bias
xmd ib_ctle ib_ctle vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 50 uA at 12.5 uA/um, below 1 V at ss, -40 C
xmtp sp ib_ctle vss vss sky130_fd_pr__nfet_01v8 w=80 l=0.5 nf=20 ad=11.6 as=11.6 pd=98 ps=98 $ 20 units, 1.0 mA; the shelf leaves gain to spare for the power
xmtn sn ib_ctle vss vss sky130_fd_pr__nfet_01v8 w=80 l=0.5 nf=20 ad=11.6 as=11.6 pd=98 ps=98 $ 20 units, 1.0 mA
xmpd ib_ctle pd vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ pulls the mirror gates low in power-down
.ends
