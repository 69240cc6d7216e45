.subckt rx_term padp padn vcm vdd vss

* termination
* head-dominated strips (two 101 ohm in parallel) spread less over corners than generic poly
xrp1 padp vcm vss sky130_fd_pr__res_high_po_5p73 l=0.5
xrp2 padp vcm vss sky130_fd_pr__res_high_po_5p73 l=0.5
xrn1 padn vcm vss sky130_fd_pr__res_high_po_5p73 l=0.5
xrn2 padn vcm vss sky130_fd_pr__res_high_po_5p73 l=0.5

* common-mode divider
xrtop vdd vcm vss sky130_fd_pr__res_xhigh_po_1p41 l=20.4 $ 30 kohm, 20 uA at 1.8 V
xrbot vcm vss vss sky130_fd_pr__res_xhigh_po_1p41 l=40.7 $ 60 kohm, vcm = 2/3 vdd
xcvcm vcm vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 1.8 pF, holds vcm against pad common-mode steps
.ends
