* host lane channel: loss, far-end crosstalk and pulse response
.include "channel/host_lane.spice"

* victim driven
* The pulse is one 500 ps UI at half height, 0.8 V open-circuit differential, with 60 ps edges.
vvic_p src_vp 0 dc 0 ac 0.5 pulse(0 0.4 1n 60p 60p 440p 1)
vvic_n src_vn 0 dc 0 ac -0.5 pulse(0 -0.4 1n 60p 60p 440p 1)
rvic_p src_vp tx1p 50
rvic_n src_vn tx1n 50
rq1_ap a1p_1 0 50
rq1_an a1n_1 0 50
rq1_bp a2p_1 0 50
rq1_bn a2n_1 0 50
xch1 tx1p tx1n a1p_1 a1n_1 a2p_1 a2n_1 rx1p rx1n host_lane
rrx1_p rx1p 0 50
rrx1_n rx1n 0 50

* aggressor 1 driven
vag1_p src_ap 0 dc 0 ac 0.5
vag1_n src_an 0 dc 0 ac -0.5
rag1_p src_ap a1p_2 50
rag1_n src_an a1n_2 50
rq2_vp tx2p 0 50
rq2_vn tx2n 0 50
rq2_bp a2p_2 0 50
rq2_bn a2n_2 0 50
xch2 tx2p tx2n a1p_2 a1n_2 a2p_2 a2n_2 rx2p rx2n host_lane
rrx2_p rx2p 0 50
rrx2_n rx2n 0 50

* aggressor 2 driven
vag2_p src_bp 0 dc 0 ac 0.5
vag2_n src_bn 0 dc 0 ac -0.5
rag2_p src_bp a2p_3 50
rag2_n src_bn a2n_3 50
rq3_vp tx3p 0 50
rq3_vn tx3n 0 50
rq3_ap a1p_3 0 50
rq3_an a1n_3 0 50
xch3 tx3p tx3n a1p_3 a1n_3 a2p_3 a2n_3 rx3p rx3n host_lane
rrx3_p rx3p 0 50
rrx3_n rx3n 0 50

.control
set wr_singlescale
set wr_vecnames

* transfer on the grid of the pulse window (50 ns, 25 ps)
ac lin 1000 20meg 20g
let h_victim = v(rx1p) - v(rx1n)
let h_fext1 = v(rx2p) - v(rx2n)
let h_fext2 = v(rx3p) - v(rx3n)
wrdata channel_ac.txt h_victim h_fext1 h_fext2

* S21 and FEXT between 100 ohm differential ports
let s21 = 2*h_victim
let s41 = 2*h_fext1
let s61 = 2*h_fext2
meas ac s21_db find vdb(s21) at=1g
meas ac fext1_db find vdb(s41) at=1g
meas ac fext2_db find vdb(s61) at=1g
let loss_db = -s21_db
echo "loss_db = $&loss_db"
echo "fext_near_db = $&fext1_db"
echo "fext_far_db = $&fext2_db"

* passband point for the dc bin, between the 480 kHz coupling corner and the channel roll-off
ac lin 1 4meg 4meg
let h_low = v(rx1p) - v(rx1n)
wrdata channel_ac_low.txt h_low

tran 1p 50n 0 5p
let v_source = v(src_vp) - v(src_vn)
let v_receive = v(rx1p) - v(rx1n)
wrdata channel_pulse.txt v_source v_receive
.endc
.end
