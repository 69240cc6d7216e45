imaro front end, pads to slicer bus

.include analog/rx_term.spice
.include analog/rx_ctle.spice
.include analog/rx_gain.spice

.param amp=0.25 fsig=250e6

* supplies and controls
vsup vdd 0 {vdd}
vgnd vss 0 0
vcal cal 0 0
vpd pd 0 0
ictle vdd ib_ctle 50u
igain vdd ib_gain 100u

* driver, 50 ohm a side, ac coupled
vdrvp drvp 0 dc 0 ac 0.5 sin(0 {amp} {fsig})
vdrvn drvn 0 dc 0 ac -0.5 sin(0 {-amp} {fsig})
rdrvp drvp srcp 50
rdrvn drvn srcn 50
ccoup srcp padp 100n
ccoun srcn padn 100n
cpadp padp 0 200f
cpadn padn 0 200f

xterm padp padn vcm vdd vss rx_term
xctle padp padn ctlep ctlen vcm cal ib_ctle pd vdd vss rx_ctle
xgain ctlep ctlen vsp vsn ib_gain pd vdd vss rx_gain

* six slicer inputs at 25 fF and 50 fF of bus wire, a side
cw_slicers_p vsp vss 150f $ wire load estimate, slicer inputs
cw_slicers_n vsn vss 150f $ wire load estimate, slicer inputs
cw_bus_p vsp vss 50f $ wire load estimate
cw_bus_n vsn vss 50f $ wire load estimate

.control
op
let out_cm = (v(vsp)+v(vsn))/2
let supply_current = -1000*i(vsup)
let power = supply_current*v(vdd)
echo "out_cm_v = $&out_cm"
echo "supply_ma = $&supply_current"
echo "power_mw = $&power"

ac dec 100 1e6 10e9
let gain = db((v(vsp)-v(vsn))/(v(padp)-v(padn)))
meas ac gain_dc find gain at=1e6
meas ac gain_peak max gain
meas ac freq_peak max_at gain
meas ac gain_1ghz find gain at=1e9
meas ac gain_1p5ghz find gain at=1.5e9
meas ac gain_250mhz find gain at=250e6
let peak_freq_ghz = freq_peak/1e9
let boost_1ghz_db = gain_1ghz - gain_dc
echo "dc_gain_db = $&gain_dc"
echo "peak_gain_db = $&gain_peak"
echo "peak_freq_ghz = $&peak_freq_ghz"
echo "gain_1ghz_db = $&gain_1ghz"
echo "gain_1p5ghz_db = $&gain_1p5ghz"
echo "boost_1ghz_db = $&boost_1ghz_db"

* every rx_gain device except the power-down switches
save all
save @m.xgain.xmd.msky130_fd_pr__nfet_01v8[vds] @m.xgain.xmd.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xgain.xm1p.msky130_fd_pr__nfet_01v8[vds] @m.xgain.xm1p.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xgain.xm1n.msky130_fd_pr__nfet_01v8[vds] @m.xgain.xm1n.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xgain.xmtp.msky130_fd_pr__nfet_01v8[vds] @m.xgain.xmtp.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xgain.xmtn.msky130_fd_pr__nfet_01v8[vds] @m.xgain.xmtn.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xgain.xm2p.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xgain.xm2p.msky130_fd_pr__nfet_01v8_lvt[vdsat]
save @m.xgain.xm2n.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xgain.xm2n.msky130_fd_pr__nfet_01v8_lvt[vdsat]
save @m.xgain.xmfp.msky130_fd_pr__nfet_01v8[vds] @m.xgain.xmfp.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xgain.xmfn.msky130_fd_pr__nfet_01v8[vds] @m.xgain.xmfn.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xgain.xmsp.msky130_fd_pr__nfet_01v8[vds] @m.xgain.xmsp.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xgain.xmsn.msky130_fd_pr__nfet_01v8[vds] @m.xgain.xmsn.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xgain.xm3p.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xgain.xm3p.msky130_fd_pr__nfet_01v8_lvt[vdsat]
save @m.xgain.xm3n.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xgain.xm3n.msky130_fd_pr__nfet_01v8_lvt[vdsat]
save @m.xgain.xm5a.msky130_fd_pr__nfet_01v8[vds] @m.xgain.xm5a.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xgain.xm5b.msky130_fd_pr__nfet_01v8[vds] @m.xgain.xm5b.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xgain.xm5t.msky130_fd_pr__nfet_01v8[vds] @m.xgain.xm5t.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xgain.xm6a.msky130_fd_pr__pfet_01v8[vds] @m.xgain.xm6a.msky130_fd_pr__pfet_01v8[vdsat]
save @m.xgain.xm6b.msky130_fd_pr__pfet_01v8[vds] @m.xgain.xm6b.msky130_fd_pr__pfet_01v8[vdsat]
set gain_250mhz = $&gain_250mhz

* 500 mVppd at 250 MHz on the pads, fundamental over the last four periods
tran 5p 40n
let w = 2*pi*250e6
let out_diff = v(vsp)-v(vsn)
let pad_diff = v(padp)-v(padn)
let out_sin = out_diff*sin(w*time)
let out_cos = out_diff*cos(w*time)
let pad_sin = pad_diff*sin(w*time)
let pad_cos = pad_diff*cos(w*time)
meas tran out_s integ out_sin from=24n to=40n
meas tran out_c integ out_cos from=24n to=40n
meas tran pad_s integ pad_sin from=24n to=40n
meas tran pad_c integ pad_cos from=24n to=40n
let out_amp = sqrt(out_s^2+out_c^2)/8n
let pad_amp = sqrt(pad_s^2+pad_c^2)/8n
let pad_vppd = 2*pad_amp
let out_vppd = 2*out_amp
let compression_db = $gain_250mhz - db(out_amp/pad_amp)
echo "pad_vppd = $&pad_vppd"
echo "out_vppd = $&out_vppd"
echo "compression_db = $&compression_db"

* saturation margin at the peaks
let sat_margin = 10
let margin_xmd = @m.xgain.xmd.msky130_fd_pr__nfet_01v8[vds] - @m.xgain.xmd.msky130_fd_pr__nfet_01v8[vdsat]
meas tran least_xmd min margin_xmd from=24n to=40n
let sat_margin = min(sat_margin, least_xmd)
let margin_xm1p = @m.xgain.xm1p.msky130_fd_pr__nfet_01v8[vds] - @m.xgain.xm1p.msky130_fd_pr__nfet_01v8[vdsat]
meas tran least_xm1p min margin_xm1p from=24n to=40n
let sat_margin = min(sat_margin, least_xm1p)
let margin_xm1n = @m.xgain.xm1n.msky130_fd_pr__nfet_01v8[vds] - @m.xgain.xm1n.msky130_fd_pr__nfet_01v8[vdsat]
meas tran least_xm1n min margin_xm1n from=24n to=40n
let sat_margin = min(sat_margin, least_xm1n)
let margin_xmtp = @m.xgain.xmtp.msky130_fd_pr__nfet_01v8[vds] - @m.xgain.xmtp.msky130_fd_pr__nfet_01v8[vdsat]
meas tran least_xmtp min margin_xmtp from=24n to=40n
let sat_margin = min(sat_margin, least_xmtp)
let margin_xmtn = @m.xgain.xmtn.msky130_fd_pr__nfet_01v8[vds] - @m.xgain.xmtn.msky130_fd_pr__nfet_01v8[vdsat]
meas tran least_xmtn min margin_xmtn from=24n to=40n
let sat_margin = min(sat_margin, least_xmtn)
let margin_xm2p = @m.xgain.xm2p.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xgain.xm2p.msky130_fd_pr__nfet_01v8_lvt[vdsat]
meas tran least_xm2p min margin_xm2p from=24n to=40n
let sat_margin = min(sat_margin, least_xm2p)
let margin_xm2n = @m.xgain.xm2n.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xgain.xm2n.msky130_fd_pr__nfet_01v8_lvt[vdsat]
meas tran least_xm2n min margin_xm2n from=24n to=40n
let sat_margin = min(sat_margin, least_xm2n)
let margin_xmfp = @m.xgain.xmfp.msky130_fd_pr__nfet_01v8[vds] - @m.xgain.xmfp.msky130_fd_pr__nfet_01v8[vdsat]
meas tran least_xmfp min margin_xmfp from=24n to=40n
let sat_margin = min(sat_margin, least_xmfp)
let margin_xmfn = @m.xgain.xmfn.msky130_fd_pr__nfet_01v8[vds] - @m.xgain.xmfn.msky130_fd_pr__nfet_01v8[vdsat]
meas tran least_xmfn min margin_xmfn from=24n to=40n
let sat_margin = min(sat_margin, least_xmfn)
let margin_xmsp = @m.xgain.xmsp.msky130_fd_pr__nfet_01v8[vds] - @m.xgain.xmsp.msky130_fd_pr__nfet_01v8[vdsat]
meas tran least_xmsp min margin_xmsp from=24n to=40n
let sat_margin = min(sat_margin, least_xmsp)
let margin_xmsn = @m.xgain.xmsn.msky130_fd_pr__nfet_01v8[vds] - @m.xgain.xmsn.msky130_fd_pr__nfet_01v8[vdsat]
meas tran least_xmsn min margin_xmsn from=24n to=40n
let sat_margin = min(sat_margin, least_xmsn)
let margin_xm3p = @m.xgain.xm3p.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xgain.xm3p.msky130_fd_pr__nfet_01v8_lvt[vdsat]
meas tran least_xm3p min margin_xm3p from=24n to=40n
let sat_margin = min(sat_margin, least_xm3p)
let margin_xm3n = @m.xgain.xm3n.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xgain.xm3n.msky130_fd_pr__nfet_01v8_lvt[vdsat]
meas tran least_xm3n min margin_xm3n from=24n to=40n
let sat_margin = min(sat_margin, least_xm3n)
let margin_xm5a = @m.xgain.xm5a.msky130_fd_pr__nfet_01v8[vds] - @m.xgain.xm5a.msky130_fd_pr__nfet_01v8[vdsat]
meas tran least_xm5a min margin_xm5a from=24n to=40n
let sat_margin = min(sat_margin, least_xm5a)
let margin_xm5b = @m.xgain.xm5b.msky130_fd_pr__nfet_01v8[vds] - @m.xgain.xm5b.msky130_fd_pr__nfet_01v8[vdsat]
meas tran least_xm5b min margin_xm5b from=24n to=40n
let sat_margin = min(sat_margin, least_xm5b)
let margin_xm5t = @m.xgain.xm5t.msky130_fd_pr__nfet_01v8[vds] - @m.xgain.xm5t.msky130_fd_pr__nfet_01v8[vdsat]
meas tran least_xm5t min margin_xm5t from=24n to=40n
let sat_margin = min(sat_margin, least_xm5t)
let margin_xm6a = @m.xgain.xm6a.msky130_fd_pr__pfet_01v8[vds] - @m.xgain.xm6a.msky130_fd_pr__pfet_01v8[vdsat]
meas tran least_xm6a min margin_xm6a from=24n to=40n
let sat_margin = min(sat_margin, least_xm6a)
let margin_xm6b = @m.xgain.xm6b.msky130_fd_pr__pfet_01v8[vds] - @m.xgain.xm6b.msky130_fd_pr__pfet_01v8[vdsat]
meas tran least_xm6b min margin_xm6b from=24n to=40n
let sat_margin = min(sat_margin, least_xm6b)
let sat_margin_mv = 1000*sat_margin
echo "sat_margin_mv = $&sat_margin_mv"
.endc

.end
