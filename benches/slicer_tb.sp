slicer testbench: dac thresholds, trim and h1 range, decision delay, loop-unrolled dfe pattern

.include analog/dfe_phase.spice
.include analog/err_slicer.spice
.include analog/rx_bias.spice

.param vcm=1.15

* code source, two's complement below zero
.subckt code7 b6 b5 b4 b3 b2 b1 b0 vss code=0
.param c = {code < 0 ? code + 128 : code}
v6 n6 vss {vdd*(floor(c/64)-2*floor(c/128))}
v5 n5 vss {vdd*(floor(c/32)-2*floor(c/64))}
v4 n4 vss {vdd*(floor(c/16)-2*floor(c/32))}
v3 n3 vss {vdd*(floor(c/8)-2*floor(c/16))}
v2 n2 vss {vdd*(floor(c/4)-2*floor(c/8))}
v1 n1 vss {vdd*(floor(c/2)-2*floor(c/4))}
v0 n0 vss {vdd*(c-2*floor(c/2))}
xr6 n6 b6 sky130_fd_pr__res_generic_po w=0.5 l=5
xr5 n5 b5 sky130_fd_pr__res_generic_po w=0.5 l=5
xr4 n4 b4 sky130_fd_pr__res_generic_po w=0.5 l=5
xr3 n3 b3 sky130_fd_pr__res_generic_po w=0.5 l=5
xr2 n2 b2 sky130_fd_pr__res_generic_po w=0.5 l=5
xr1 n1 b1 sky130_fd_pr__res_generic_po w=0.5 l=5
xr0 n0 b0 sky130_fd_pr__res_generic_po w=0.5 l=5
.ends

.subckt level out vss value=0
v n vss {value}
xr n out sky130_fd_pr__res_generic_po w=0.5 l=5
.ends

* one dfe_phase with its codes and a demux input as load on d
.subckt phase inp inn ck sel d bias vdd vss h1=0 offp=0 offn=0 force=0 pick=0
xd inp inn ck g6 g5 g4 g3 g2 g1 g0 p6 p5 p4 p3 p2 p1 p0 n6 n5 n4 n3 n2 n1 n0 sel fo pi d bias vdd vss dfe_phase
xg g6 g5 g4 g3 g2 g1 g0 vss code7 code={h1}
xp p6 p5 p4 p3 p2 p1 p0 vss code7 code={offp}
xn n6 n5 n4 n3 n2 n1 n0 vss code7 code={offn}
xf fo vss level value={force*vdd}
xk pi vss level value={pick*vdd}
xdemp dl d vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdemn dl d vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends

* one err_slicer with its codes
.subckt errs inp inn ck bias vdd vss dlev=0 h1=0 sign=1 off=0
xe inp inn ck g6 g5 g4 g3 g2 g1 g0 hs l7 l6 l5 l4 l3 l2 l1 l0 o6 o5 o4 o3 o2 o1 o0 e bias vdd vss err_slicer
xg g6 g5 g4 g3 g2 g1 g0 vss code7 code={h1}
xl l6 l5 l4 l3 l2 l1 l0 vss code7 code={dlev - 128*floor(dlev/128)}
xl7 l7 vss level value={vdd*floor(dlev/128)}
xs hs vss level value={sign*vdd}
xo o6 o5 o4 o3 o2 o1 o0 vss code7 code={off}
.ends

* clock from 50 ohm with 50 ps edges, first rising edge at delay
.subckt clock ck vss delay=0.55n
v n vss pulse(0 {vdd} {delay} 50p 50p 450p 1n)
xr n ck sky130_fd_pr__res_generic_po w=2 l=2
.ends

* supply, reference, bias
vdd vdd 0 {vdd}
vss vss 0 0
iref vdd iref 20u
xrref vdd iref vss sky130_fd_pr__res_xhigh_po_0p35 l=175
xpd pd vss level value=0
xbias iref pd ib_ctle ib_gain ib_dac ib_tail vdd vss rx_bias
xctle ib_ctle ib_ctle vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.6 ps=20.6
xgain ib_gain ib_gain vss vss sky130_fd_pr__nfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.6 ps=40.6

* clocks from 50 ohm, 50 ps edges
vck0 ck0s 0 pulse(0 {vdd} 0.55n 50p 50p 450p 1n)
xrck0 ck0s ck0 sky130_fd_pr__res_generic_po w=2 l=2
vck1 ck1s 0 pulse(0 {vdd} 0.05n 50p 50p 450p 1n)
xrck1 ck1s ck1 sky130_fd_pr__res_generic_po w=2 l=2

* shared negative source, one source resistor per slicer
vn inns 0 {vcm}

* threshold search, one slicer per code point, each on its own clock source
va sas 0 {vcm}
xcka cka vss clock
xra sas sa sky130_fd_pr__res_generic_po w=1 l=4
xrna inns na sky130_fd_pr__res_generic_po w=1 l=4
xa sa na cka vss ta ib_dac vdd vss phase h1=0
vb sbs 0 {vcm}
xckb ckb vss clock
xrb sbs sb sky130_fd_pr__res_generic_po w=1 l=4
xrnb inns nb sky130_fd_pr__res_generic_po w=1 l=4
xb sb nb ckb vss tb ib_dac vdd vss phase h1=32
vc scs 0 {vcm}
xckc ckc vss clock
xrc scs sc sky130_fd_pr__res_generic_po w=1 l=4
xrnc inns nc sky130_fd_pr__res_generic_po w=1 l=4
xc sc nc ckc vss tc ib_dac vdd vss phase h1=127
vd sds 0 {vcm}
xckd ckd vss clock
xrd sds sd sky130_fd_pr__res_generic_po w=1 l=4
xrnd inns nd sky130_fd_pr__res_generic_po w=1 l=4
xd sd nd ckd vss td ib_dac vdd vss phase offp=63
ve ses 0 {vcm}
xcke cke vss clock
xre ses se sky130_fd_pr__res_generic_po w=1 l=4
xrne inns ne sky130_fd_pr__res_generic_po w=1 l=4
xe se ne cke vss te ib_dac vdd vss phase offp=-64
vh shs 0 {vcm}
xckh ckh vss clock
xrh shs sh sky130_fd_pr__res_generic_po w=1 l=4
xrnh inns nh sky130_fd_pr__res_generic_po w=1 l=4
xh sh nh ckh ib_dac vdd vss errs dlev=0
vi sis 0 {vcm}
xcki cki vss clock
xri sis si sky130_fd_pr__res_generic_po w=1 l=4
xrni inns ni sky130_fd_pr__res_generic_po w=1 l=4
xi si ni cki ib_dac vdd vss errs dlev=100
vj sjs 0 {vcm}
xckj ckj vss clock
xrj sjs sj sky130_fd_pr__res_generic_po w=1 l=4
xrnj inns nj sky130_fd_pr__res_generic_po w=1 l=4
xj sj nj ckj ib_dac vdd vss errs dlev=175

* loop-unrolled pair running h0 = 140 mV, h1 = 80 mV, bits 1 0 0 1 1 0 1 0 0 0 1 1
* Bit k is sampled at 0.55 ns + k x 500 ps, even bits by phase a on ck0 and odd bits by phase b on ck1.
vpp dps 0 pwl(
+ 0.000n 1.0400 0.300n 1.0400 0.360n 1.1800 0.800n 1.1800 0.860n 1.1200 1.300n 1.1200
+ 1.360n 1.0400 1.800n 1.0400 1.860n 1.1800 2.300n 1.1800 2.360n 1.2600 2.800n 1.2600
+ 2.860n 1.1200 3.300n 1.1200 3.360n 1.1800 3.800n 1.1800 3.860n 1.1200 4.300n 1.1200
+ 4.360n 1.0400 4.800n 1.0400 4.860n 1.0400 5.300n 1.0400 5.360n 1.1800 5.800n 1.1800
+ 5.860n 1.2600)
vpn dns 0 pwl(
+ 0.000n 1.2600 0.300n 1.2600 0.360n 1.1200 0.800n 1.1200 0.860n 1.1800 1.300n 1.1800
+ 1.360n 1.2600 1.800n 1.2600 1.860n 1.1200 2.300n 1.1200 2.360n 1.0400 2.800n 1.0400
+ 2.860n 1.1800 3.300n 1.1800 3.360n 1.1200 3.800n 1.1200 3.860n 1.1800 4.300n 1.1800
+ 4.360n 1.2600 4.800n 1.2600 4.860n 1.2600 5.300n 1.2600 5.360n 1.1200 5.800n 1.1200
+ 5.860n 1.0400)
xrpp dps dp sky130_fd_pr__res_generic_po w=1 l=4
xrpn dns dn sky130_fd_pr__res_generic_po w=1 l=4
xpa dp dn ck0 db da ib_dac vdd vss phase h1=40
xpb dp dn ck1 da db ib_dac vdd vss phase h1=40

* decision delay, 20 mV alternating each period, slicer p forced to the mux
vlp lps 0 pwl(
+ 0.000n 1.1600 1.050n 1.1600 1.110n 1.1400 2.050n 1.1400 2.110n 1.1600 3.050n 1.1600
+ 3.110n 1.1400 4.050n 1.1400 4.110n 1.1600 5.050n 1.1600 5.110n 1.1400 6.050n 1.1400
+ 6.110n 1.1600 7.050n 1.1600 7.110n 1.1400 8.050n 1.1400 8.110n 1.1600)
vln lns 0 pwl(
+ 0.000n 1.1400 1.050n 1.1400 1.110n 1.1600 2.050n 1.1600 2.110n 1.1400 3.050n 1.1400
+ 3.110n 1.1600 4.050n 1.1600 4.110n 1.1400 5.050n 1.1400 5.110n 1.1600 6.050n 1.1600
+ 6.110n 1.1400 7.050n 1.1400 7.110n 1.1600 8.050n 1.1600 8.110n 1.1400)
xrlp lps lp sky130_fd_pr__res_generic_po w=1 l=4
xrln lns ln sky130_fd_pr__res_generic_po w=1 l=4
xdl lp ln ck0 vss dl ib_dac vdd vss phase force=1 pick=1

* A 10 Gohm floor on every node lets the operating point of the eleven latching cells converge in a few
* hundred iterations instead of thousands.
.option gmin=1e-10

.save v(vdd) v(xa.xd.qp) v(xb.xd.qp) v(xc.xd.qp) v(xd.xd.qp) v(xe.xd.qp) v(xh.e) v(xi.e) v(xj.e)
+ v(da) v(db) v(ck0) v(xdl.xd.m) v(xdl.xd.qp)
.tran 5p 1n

.control
set noaskquit
let vcm = 1.15
let n = 8
* search windows (V) around the expected thresholds
let lo = unitvec(n)*0
let hi = unitvec(n)*0
let lo[0] = -0.03
let hi[0] = 0.03
let lo[1] = 0.0
let hi[1] = 0.12
let lo[2] = 0.12
let hi[2] = 0.5
let lo[3] = 0.03
let hi[3] = 0.25
let lo[4] = -0.28
let hi[4] = -0.03
let lo[5] = -0.03
let hi[5] = 0.03
let lo[6] = 0.04
let hi[6] = 0.45
let lo[7] = 0.1
let hi[7] = 0.7
let q = unitvec(n)*0
let vsup = 0
let k = 0
while k < 11
  let mid = (lo + hi)/2
  alter va dc = vcm + mid[0]
  alter vb dc = vcm + mid[1]
  alter vc dc = vcm + mid[2]
  alter vd dc = vcm + mid[3]
  alter ve dc = vcm + mid[4]
  alter vh dc = vcm + mid[5]
  alter vi dc = vcm + mid[6]
  alter vj dc = vcm + mid[7]
  run
  let last = length(time) - 1
  let vsup = v(vdd)[last]
  let q[0] = v(xa.xd.qp)[last]
  let q[1] = v(xb.xd.qp)[last]
  let q[2] = v(xc.xd.qp)[last]
  let q[3] = v(xd.xd.qp)[last]
  let q[4] = v(xe.xd.qp)[last]
  let q[5] = v(xh.e)[last]
  let q[6] = v(xi.e)[last]
  let q[7] = v(xj.e)[last]
  let up = q gt vsup/2
  let hi = up*mid + (1 - up)*hi
  let lo = up*lo + (1 - up)*mid
  destroy all
  let k = k + 1
end
let th = (lo + hi)/2*1000
print th

* figures from the thresholds (mV)
let step = (th[1] - th[0])/32
let dac_step_mv = step
let h1_range_mv = th[2] - th[0]
let trim_up = th[3] - th[0]
let trim_down = th[0] - th[4]
let trim_range_mv = trim_up
if trim_down < trim_range_mv
  let trim_range_mv = trim_down
end
let h1_line_dev = abs(th[2] - th[0] - 127*step)/step
let err_step = (th[7] - th[5])/175
let err_line_dev = abs(th[6] - th[5] - 100*err_step)/err_step
let th0 = th[0]
let erroff = th[5]
echo "threshold_code0_mv = $&th0"
echo "dac_step_mv = $&dac_step_mv"
echo "h1_range_mv = $&h1_range_mv"
echo "trim_up_mv = $&trim_up"
echo "trim_down_mv = $&trim_down"
echo "trim_range_mv = $&trim_range_mv"
echo "h1_line_dev_steps = $&h1_line_dev"
echo "err_threshold_code0_mv = $&erroff"
echo "err_step_mv = $&err_step"
echo "err_line_dev_steps = $&err_line_dev"

* h1 code for 80 mV from the measured h1 curve
let h1code = 32 + (80 - th[1] + th[0])*(127 - 32)/(th[2] - th[1])
if th[1] - th[0] > 80
  let h1code = 32*80/(th[1] - th[0])
end
let h1code = floor(h1code + 0.5)
echo "dfe_h1_code = $&h1code"
let weight = 64
foreach bit 6 5 4 3 2 1 0
  let level = vsup*(floor(h1code/weight) - 2*floor(h1code/(2*weight)))
  alter v.xpa.xg.v$bit dc = level
  alter v.xpb.xg.v$bit dc = level
  let weight = weight/2
end
tran 5p 7.4n

* dfe pattern, bits 2 onwards compared
compose sent values 1 0 0 1 1 0 1 0 0 0 1 1
let errors = 0
let kk = 2
while kk < 12
  let tread = 0.55e-9 + 0.5e-9*kk + 1.3e-9
  let even = kk - 2*floor(kk/2)
  if even eq 0
    meas tran got find v(da) at=$&tread
  else
    meas tran got find v(db) at=$&tread
  end
  let bitgot = got gt vsup/2
  if bitgot ne sent[kk]
    let errors = errors + 1
  end
  let kk = kk + 1
end
echo "dfe_bits_compared = 10"
echo "dfe_errors = $&errors"

* clock to mux output, both edges, 20 mV
let half = vsup/2
meas tran tcka when v(ck0)=$&half rise=2
meas tran tckb when v(ck0)=$&half rise=3
meas tran tma when v(xdl.xd.m)=$&half td=$&tcka cross=1
meas tran tmb when v(xdl.xd.m)=$&half td=$&tckb cross=1
let delaya = (tma - tcka)*1e12
let delayb = (tmb - tckb)*1e12
let decision_delay_ps = delaya
if delayb > delaya
  let decision_delay_ps = delayb
end
echo "decision_delay_rise_ps = $&delaya"
echo "decision_delay_fall_ps = $&delayb"
echo "decision_delay_ps = $&decision_delay_ps"
.endc
.end
