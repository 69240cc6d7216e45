.subckt host_lane txp txn a1p a1n a2p a2n rxp rxn

* host-side pads
cpad_txp txp 0 200f
cpad_txn txn 0 200f
cpad_a1p a1p 0 200f
cpad_a1n a1n 0 200f
cpad_a2p a2p 0 200f
cpad_a2n a2n 0 200f

* stripline
xtrace_vp txp vp0 host_trace
xtrace_vn txn vn0 host_trace
xtrace_ap a1p ap0 host_trace
xtrace_an a1n an0 host_trace
xtrace_bp a2p bp0 host_trace
xtrace_bn a2n bn0 host_trace

* module connector
* Three pi sections a pin, 50 ohm and 90 ps. The pins couple through mutual inductance
* only, which gives the largest far-end crosstalk for a given k. Aggressor 1 (a1n) sits
* beside the victim's p pin, aggressor 2 (a2p) a little farther from its n pin.
lcon_vp1 vp0 vp1 1.5n
lcon_vp2 vp1 vp2 1.5n
lcon_vp3 vp2 vpc 1.5n
lcon_vn1 vn0 vn1 1.5n
lcon_vn2 vn1 vn2 1.5n
lcon_vn3 vn2 vnc 1.5n
lcon_ap1 ap0 ap1 1.5n
lcon_ap2 ap1 ap2 1.5n
lcon_ap3 ap2 apc 1.5n
lcon_an1 an0 an1 1.5n
lcon_an2 an1 an2 1.5n
lcon_an3 an2 anc 1.5n
lcon_bp1 bp0 bp1 1.5n
lcon_bp2 bp1 bp2 1.5n
lcon_bp3 bp2 bpc 1.5n
lcon_bn1 bn0 bn1 1.5n
lcon_bn2 bn1 bn2 1.5n
lcon_bn3 bn2 bnc 1.5n

ccon_vp0 vp0 0 0.3p
ccon_vp1 vp1 0 0.6p
ccon_vp2 vp2 0 0.6p
ccon_vpc vpc 0 0.3p
ccon_vn0 vn0 0 0.3p
ccon_vn1 vn1 0 0.6p
ccon_vn2 vn2 0 0.6p
ccon_vnc vnc 0 0.3p
ccon_ap0 ap0 0 0.3p
ccon_ap1 ap1 0 0.6p
ccon_ap2 ap2 0 0.6p
ccon_apc apc 0 0.3p
ccon_an0 an0 0 0.3p
ccon_an1 an1 0 0.6p
ccon_an2 an2 0 0.6p
ccon_anc anc 0 0.3p
ccon_bp0 bp0 0 0.3p
ccon_bp1 bp1 0 0.6p
ccon_bp2 bp2 0 0.6p
ccon_bpc bpc 0 0.3p
ccon_bn0 bn0 0 0.3p
ccon_bn1 bn1 0 0.6p
ccon_bn2 bn2 0 0.6p
ccon_bnc bnc 0 0.3p

kfext1_1 lcon_vp1 lcon_an1 0.535
kfext1_2 lcon_vp2 lcon_an2 0.535
kfext1_3 lcon_vp3 lcon_an3 0.535
kfext2_1 lcon_vn1 lcon_bp1 0.51
kfext2_2 lcon_vn2 lcon_bp2 0.51
kfext2_3 lcon_vn3 lcon_bp3 0.51

* victim coupling capacitors and receive pads
ccpl_p vpc rxp 3.3n
ccpl_n vnc rxn 3.3n
cpad_rxp rxp 0 200f
cpad_rxn rxn 0 200f

* aggressor receivers
cpad_apc apc 0 200f
cpad_anc anc 0 200f
cpad_bpc bpc 0 200f
cpad_bnc bnc 0 200f
rterm_apc apc 0 50
rterm_anc anc 0 50
rterm_bpc bpc 0 50
rterm_bnc bnc 0 50

.ends host_lane

* One conductor of the stripline, 4.0 ns. The bulk of the delay is a lossless line and the
* loss sits in four short segments behind it. With 0.1 ns between the lumps, the first
* resonance of their periodic loading lies at 5 GHz, above the band that the lane uses.
.subckt host_trace in out
rdc in s0 3
tbulk s0 0 s1 0 z0=50 td=3.6n rel=10
xseg1 s1 s2 host_segment
xseg2 s2 s3 host_segment
xseg3 s3 s4 host_segment
xseg4 s4 out host_segment
.ends host_trace

* Series arm: two R-L rungs whose real part follows sqrt(f) within 11% from 0.1 to 5 GHz.
* Shunt arm: two R-C rungs whose conductance follows f within 15% over the same band.
* Conductor and dielectric loss are nearly equal at 1 GHz, so each segment stays close to
* 50 ohm there.
.subckt host_segment in out
tseg in 0 a 0 z0=50 td=0.1n rel=10

* skin effect
rskin1 a m 11.95
lskin1 a m 18.64n
rskin2 m out 33.4
lskin2 m out 3.146n

* dielectric loss
rdiel1 out d1 416.2
cdiel1 d1 0 2.067p
rdiel2 out d2 28.55
cdiel2 d2 0 2.065p
.ends host_segment
