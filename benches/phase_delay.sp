dfe_phase clock to selected decision, 20 mV input

* blocks that stay schematic here
.include ../analog/rx_bias.spice
.include ../analog/clk_buf.spice

* supplies
vdd vdd 0 {vdd}
vss vss 0 0

* bias
* rx_bias sets ib_dac from the bench reference as in the lane. Its front-end outputs are loaded
* by resistors in place of rx_ctle and rx_gain.
iref 0 iref 20u
riref iref 0 1meg
vpd pd_source 0 0
rpd pd_source pd 1k
xbias iref pd ib_ctle ib_gain ib_dac ib_tail vdd vss rx_bias
rctle_load ib_ctle vss 10k
rgain_load ib_gain vss 10k

* clock, ck0 from a 50 ohm bench source through clk_buf
* The source starts high, so the dac enable is charged at the operating point.
vck ck_source 0 pulse({vdd} 0 0.4875n 62.5p 62.5p 437.5p 1n)
rck ck_source ck0 50
ven en_source 0 {vdd}
ren en_source en 1k
xbuf ck0 ck en vdd vss clk_buf
cw_ck ck vss 50f $ wire load estimate

* input, 20 mV differential about 1.15 V from two 50 ohm sources
* The sign alternates every cycle and changes about 250 ps before each rising edge of ck, so
* every decision turns m over.
vinp inp_source 0 pulse(1.14 1.16 0.95n 50p 50p 950p 2n)
vinn inn_source 0 pulse(1.16 1.14 0.95n 50p 50p 950p 2n)
rinp inp_source inp 50
rinn inn_source inn 50

* codes at zero, slicer p routed to d until 8 ns, slicer n after
vcode code_source 0 0
rcode code_source code 1k
vforce force_source 0 {vdd}
rforce force_source force 1k
vpick pick_source 0 pwl(0 {vdd} 8n {vdd} 8.05n 0)
rpick pick_source pick 1k
rsel code sel 1k

* d drives the other phase's select and a demux
xdut inp inn ck code code code code code code code code code code code code code code code code code code
+ code code code sel force pick d pd ib_dac vdd vss dfe_phase
cd d vss 20f

.options klu
.tran 5p 17.5n 0 25p

.control
save vdd ck v(xdut.m) d
run

let mid = v(vdd)[0]/2
let delay_ps = 0
let d_misses = 0
let decisions = 0

* rising ck edges 3 to 7 judge slicer p, 11 to 15 slicer n
* The input is positive at odd edges, so each edge is timed to a change of m in the right direction and a
* wrong decision reads as a delay of over one period. d is sampled late in the next high phase of ck,
* while the retiming latch holds what it took when it closed.
let edge = 3
while edge le 15
  if (edge lt 8) + (edge gt 10)
    meas tran clock_at when v(ck)=$&mid rise=$&edge
    let odd = edge - 2*floor(edge/2)
    if odd
      meas tran m_at when v(xdut.m)=$&mid rise=1 td=$&clock_at
    else
      meas tran m_at when v(xdut.m)=$&mid fall=1 td=$&clock_at
    end
    let delay = (m_at - clock_at)*1e12
    if delay gt delay_ps
      let delay_ps = delay
    end
    let sample_at = clock_at + 1.45n
    meas tran d_level find v(d) at=$&sample_at
    let d_misses = d_misses + abs((d_level gt mid) - odd)
    let decisions = decisions + 1
  end
  let edge = edge + 1
end

echo delay_ps = $&delay_ps
echo d_misses = $&d_misses
echo decisions = $&decisions
.endc

.end
