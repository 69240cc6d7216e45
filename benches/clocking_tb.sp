clocking testbench: clk_buf, clk_div and demux_1to4

* supplies, one per measured block
vdd vdd 0 {vdd}
vbuf_a vdd_buf_a 0 {vdd}
vbuf_b vdd_buf_b 0 {vdd}
vdiv vdd_div 0 {vdd}
vdemux vdd_demux 0 {vdd}
vdemux_rest vdd_demux_rest 0 {vdd}

* clock phases, 50 ohm bench sources
vck0 ck0_source 0 pulse(0 {vdd} 0.5n 50p 50p 450p 1n)
rck0 ck0_source ck0 50
vck180 ck180_source 0 pulse({vdd} 0 0.5n 50p 50p 450p 1n)
rck180 ck180_source ck180 50

* enables
* en_demux drops at 41.3 ns and returns at 56.3 ns. en of phase a drops 15 ps before a rising
* ck0 edge and returns 15 ps before a falling one, the two worst places for a runt.
ven_demux en_demux 0 pwl(0 {vdd} 41.3n {vdd} 41.35n 0 56.3n 0 56.35n {vdd})
ven_a en_a 0 pwl(0 {vdd} 42.46n {vdd} 42.51n 0 49.96n 0 50.01n {vdd})
ven_b en_b 0 {vdd}

* clock buffers
xbuf_a ck0 ck_a en_a vdd_buf_a 0 clk_buf
xbuf_b ck180 ck_b en_b vdd_buf_b 0 clk_buf

* slicer, latch and mux clock inputs of one phase, about 200 ff of gate load (estimate)
xload_n_a 0 ck_a 0 0 sky130_fd_pr__nfet_01v8 w=5 l=0.15 m=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
xload_p_a vdd ck_a vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 m=14 ad=1.45 as=1.45 pd=10.58 ps=10.58
xload_n_b 0 ck_b 0 0 sky130_fd_pr__nfet_01v8 w=5 l=0.15 m=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
xload_p_b vdd ck_b vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 m=14 ad=1.45 as=1.45 pd=10.58 ps=10.58
cw_ck_a ck_a 0 50f $ wire load estimate
cw_ck_b ck_b 0 50f $ wire load estimate

* divider
xdiv ck0 ck500 ck250 clk_word en_demux vdd_div 0 clk_div
cw_ck500 ck500 0 50f $ wire load estimate
cw_ck250 ck250 0 50f $ wire load estimate
cw_clk_word clk_word 0 50f $ wire load estimate
xword_p word_tree clk_word vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xword_n word_tree clk_word 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* data sources
* d carries prbs7 (x^7 + x^6 + 1, seed 1111111), even bits to phase a and odd bits to phase b, and e
* alternates, so every serial node of the error demuxes toggles each ns. each pattern is a decision that
* an ideal latch, transparent while its phase clock is low, passes on through a delay line and an
* inverter sized like the retiming latch output. phase a's d and phase b's e move late, settling about
* 1060 ps after the sampling edge, and phase b's d and phase a's e move early, about 120 ps after the
* falling edge, so every corner sees both ends of the window in which d and e are stable.
vpattern_a pattern_a 0 pwl
+ 0 {vdd} 5n {vdd} 5.05n 0 11n 0 11.05n {vdd} 12n {vdd} 12.05n 0 17n 0 17.05n {vdd} 19n {vdd}
+ 19.05n 0 23n 0 23.05n {vdd} 24n {vdd} 24.05n 0 25n 0 25.05n {vdd} 26n {vdd} 26.05n 0 29n 0
+ 29.05n {vdd} 33n {vdd} 33.05n 0 35n 0 35.05n {vdd} 36n {vdd} 36.05n 0 39n 0 39.05n {vdd} 40n {vdd}
+ 40.05n 0 41n 0 41.05n {vdd} 43n {vdd} 43.05n 0 45n 0 45.05n {vdd} 48n {vdd} 48.05n 0 49n 0
+ 49.05n {vdd} 50n {vdd} 50.05n 0 51n 0 51.05n {vdd} 52n {vdd} 52.05n 0 54n 0 54.05n {vdd} 59n {vdd}
+ 59.05n 0 60n 0 60.05n {vdd} 61n {vdd} 61.05n 0 65n 0 65.05n {vdd}
vpattern_b pattern_b 0 pwl
+ 0 {vdd} 4.5n {vdd} 4.55n 0 7.5n 0 7.55n {vdd} 8.5n {vdd} 8.55n 0 10.5n 0 10.55n {vdd} 11.5n {vdd}
+ 11.55n 0 13.5n 0 13.55n {vdd} 15.5n {vdd} 15.55n 0 16.5n 0 16.55n {vdd} 18.5n {vdd} 18.55n 0
+ 19.5n 0 19.55n {vdd} 20.5n {vdd} 20.55n 0 21.5n 0 21.55n {vdd} 23.5n {vdd} 23.55n 0 24.5n 0
+ 24.55n {vdd} 28.5n {vdd} 28.55n 0 29.5n 0 29.55n {vdd} 31.5n {vdd} 31.55n 0 34.5n 0 34.55n {vdd}
+ 36.5n {vdd} 36.55n 0 37.5n 0 37.55n {vdd} 38.5n {vdd} 38.55n 0 40.5n 0 40.55n {vdd} 41.5n {vdd}
+ 41.55n 0 42.5n 0 42.55n {vdd} 45.5n {vdd} 45.55n 0 46.5n 0 46.55n {vdd} 49.5n {vdd} 49.55n 0
+ 51.5n 0 51.55n {vdd} 53.5n {vdd} 53.55n 0 55.5n 0 55.55n {vdd} 56.5n {vdd} 56.55n 0 57.5n 0
+ 57.55n {vdd} 58.5n {vdd} 58.55n 0 59.5n 0 59.55n {vdd} 60.5n {vdd} 60.55n 0 61.5n 0 61.55n {vdd}
vpattern_ea pattern_ea 0 pulse(0 {vdd} 2n 50p 50p 950p 2n)
vpattern_eb pattern_eb 0 pulse({vdd} 0 2.5n 50p 50p 950p 2n)
.param late_delay = 466p
.param early_delay = 65p
* the ideal latch is a smooth conductance, because a switch model held the time step near a picosecond
* and tripled the run time. the delay line needs rel=10, without which the run stopped on a time step
* too small.
.subckt decision_source pattern ck out vdd vss delay=0
btrack vss held i = 1e-12*(v(pattern) - v(held))*(1 - tanh((v(ck) - v(vdd)/2)/0.05))/20p
chold held vss 1p
blaunch launch vss v = v(vdd) - v(held)
tdelay launch vss late vss z0=50 td={delay} rel=10
rterm late vss 50
rgate late gate 2k
xdrive_p out gate vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=6.32
xdrive_n out gate vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends
xsource_da pattern_a ck_a d_a vdd 0 decision_source delay={late_delay}
xsource_ea pattern_ea ck_a e_a vdd 0 decision_source delay={early_delay}
xsource_db pattern_b ck_b d_b vdd 0 decision_source delay={early_delay}
xsource_eb pattern_eb ck_b e_b vdd 0 decision_source delay={late_delay}
cw_d_a d_a 0 20f $ wire and the other phase's select, estimate
cw_d_b d_b 0 20f $ wire and the other phase's select, estimate
cw_e_a e_a 0 20f $ wire load estimate
cw_e_b e_b 0 20f $ wire load estimate

* demuxes, data and error of each phase
xdemux_da d_a ck_a ck500 ck250 qda_3 qda_2 qda_1 qda_0 en_demux vdd_demux 0 demux_1to4
xdemux_ea e_a ck_a ck500 ck250 qea_3 qea_2 qea_1 qea_0 en_demux vdd_demux_rest 0 demux_1to4
xdemux_db d_b ck_b ck500 ck250 qdb_3 qdb_2 qdb_1 qdb_0 en_demux vdd_demux_rest 0 demux_1to4
xdemux_eb e_b ck_b ck500 ck250 qeb_3 qeb_2 qeb_1 qeb_0 en_demux vdd_demux_rest 0 demux_1to4
cw_qda_0 qda_0 0 10f $ wire load estimate
cw_qda_1 qda_1 0 10f $ wire load estimate
cw_qda_2 qda_2 0 10f $ wire load estimate
cw_qda_3 qda_3 0 10f $ wire load estimate
cw_qea_0 qea_0 0 10f $ wire load estimate
cw_qea_1 qea_1 0 10f $ wire load estimate
cw_qea_2 qea_2 0 10f $ wire load estimate
cw_qea_3 qea_3 0 10f $ wire load estimate
cw_qdb_0 qdb_0 0 10f $ wire load estimate
cw_qdb_1 qdb_1 0 10f $ wire load estimate
cw_qdb_2 qdb_2 0 10f $ wire load estimate
cw_qdb_3 qdb_3 0 10f $ wire load estimate
cw_qeb_0 qeb_0 0 10f $ wire load estimate
cw_qeb_1 qeb_1 0 10f $ wire load estimate
cw_qeb_2 qeb_2 0 10f $ wire load estimate
cw_qeb_3 qeb_3 0 10f $ wire load estimate

.options klu
.tran 10p 66n

.control
save vdd ck0 ck180 ck_a ck_b ck500 ck250 clk_word en_demux d_a d_b e_a e_b
+ qda_0 qda_1 qda_2 qda_3 qea_0 qea_1 qea_2 qea_3 qdb_0 qdb_1 qdb_2 qdb_3 qeb_0 qeb_1 qeb_2 qeb_3
+ xdemux_da.ck_bar xdemux_da.serial xdemux_da.half xdemux_da.half_bar xdemux_da.first_delayed
+ xdemux_da.first_bar xdemux_da.second xdemux_da.quarter xdemux_da.quarter_bar xdemux_da.next_0
+ xdemux_da.next_1 xdemux_da.next_2 xdemux_da.next_3 xdemux_ea.ck_bar xdemux_ea.serial
+ xdemux_ea.half xdemux_ea.half_bar xdemux_ea.first_delayed xdemux_ea.first_bar xdemux_ea.second
+ xdemux_ea.quarter xdemux_ea.quarter_bar xdemux_ea.next_0 xdemux_ea.next_1 xdemux_ea.next_2
+ xdemux_ea.next_3 xdemux_db.ck_bar xdemux_db.serial xdemux_db.half xdemux_db.half_bar
+ xdemux_db.first_delayed xdemux_db.first_bar xdemux_db.second xdemux_db.quarter xdemux_db.quarter_bar
+ xdemux_db.next_0 xdemux_db.next_1 xdemux_db.next_2 xdemux_db.next_3 xdemux_eb.ck_bar
+ xdemux_eb.serial xdemux_eb.half xdemux_eb.half_bar xdemux_eb.first_delayed xdemux_eb.first_bar
+ xdemux_eb.second xdemux_eb.quarter xdemux_eb.quarter_bar xdemux_eb.next_0 xdemux_eb.next_1
+ xdemux_eb.next_2 xdemux_eb.next_3
+ vbuf_a#branch vdiv#branch vdemux#branch
run

let supply = v(vdd)[0]
let mid = supply/2
let low = 0.2*supply
let high = 0.8*supply
let low10 = 0.1*supply
let high90 = 0.9*supply

* clock buffer
meas tran buf_rise_at when v(ck_a)=$&mid rise=1 td=30n
let search = buf_rise_at - 0.8n
meas tran ck0_rise_at when v(ck0)=$&mid rise=1 td=$&search
let buf_delay_ps = (buf_rise_at - ck0_rise_at)*1e12
meas tran buf_b_rise_at when v(ck_b)=$&mid rise=1 td=30n
let search = buf_b_rise_at - 0.8n
meas tran ck180_rise_at when v(ck180)=$&mid rise=1 td=$&search
let buf_skew_ps = (buf_b_rise_at - ck180_rise_at)*1e12 - buf_delay_ps
meas tran buf_rise trig v(ck_a) val=$&low rise=1 td=30n targ v(ck_a) val=$&high rise=1 td=30n
meas tran buf_fall trig v(ck_a) val=$&high fall=1 td=30n targ v(ck_a) val=$&low fall=1 td=30n
meas tran buf_rise_wide trig v(ck_a) val=$&low10 rise=1 td=30n targ v(ck_a) val=$&high90 rise=1 td=30n
let buf_rise_ps = buf_rise*1e12
let buf_fall_ps = buf_fall*1e12
let buf_rise_10_90_ps = buf_rise_wide*1e12

* powers over 24 ns, a whole number of word clocks
let buf_supply_power = -v(vdd)*i(vbuf_a)
let div_supply_power = -v(vdd)*i(vdiv)
let demux_supply_power = -v(vdd)*i(vdemux)
meas tran buf_power avg buf_supply_power from=16n to=40n
meas tran div_power avg div_supply_power from=16n to=40n
meas tran demux_power avg demux_supply_power from=16n to=40n
let buf_power_mw = buf_power*1e3
let div_power_mw = div_power*1e3
meas tran div_idle_power avg div_supply_power from=47n to=55n
let div_idle_power_mw = div_idle_power*1e3
let demux_power_mw = demux_power*1e3

* divider
meas tran word_first when v(clk_word)=$&mid rise=1 td=20n
meas tran word_second when v(clk_word)=$&mid rise=2 td=20n
let clk_word_period_ns = (word_second - word_first)*1e9
meas tran word_idle_first when v(clk_word)=$&mid rise=1 td=42n
meas tran word_idle_second when v(clk_word)=$&mid rise=2 td=42n
let clk_word_idle_period_ns = (word_idle_second - word_idle_first)*1e9
meas tran half_rise_at when v(ck500)=$&mid rise=1 td=30n
let search = half_rise_at - 1n
meas tran half_launch when v(ck0)=$&mid rise=1 td=$&search
let div_ck500_delay_ps = (half_rise_at - half_launch)*1e12
meas tran quarter_rise_at when v(ck250)=$&mid rise=1 td=30n
let search = quarter_rise_at - 1n
meas tran quarter_launch when v(ck0)=$&mid rise=1 td=$&search
let div_ck250_delay_ps = (quarter_rise_at - quarter_launch)*1e12

* en_demux = 0: q held, ck500 and ck250 parked low
let demux_hold_swing_mv = 0
let i = 0
while i lt 4
  meas tran q_top max v(qda_$&i) from=41.5n to=56.3n
  meas tran q_bottom min v(qda_$&i) from=41.5n to=56.3n
  let swing = (q_top - q_bottom)*1e3
  if swing gt demux_hold_swing_mv
    let demux_hold_swing_mv = swing
  end
  let i = i + 1
end
meas tran ck500_parked max v(ck500) from=44n to=56.3n
meas tran ck250_parked max v(ck250) from=47n to=56.3n
meas tran ck_a_parked max v(ck_a) from=44n to=50n
let ck500_parked_mv = ck500_parked*1e3
let ck250_parked_mv = ck250_parked*1e3
let ck_a_parked_mv = ck_a_parked*1e3

* narrowest high pulse at 20 % of the supply, around both gating events
let ck_a_min_high_ps = 1e6
let pulse = 1
let rise_at = 0
let going = 1
while going
  meas tran rise_at when v(ck_a)=$&low rise=$&pulse td=36n
  meas tran fall_at when v(ck_a)=$&low fall=1 td=$&rise_at
  let width = (fall_at - rise_at)*1e12
  if width lt ck_a_min_high_ps
    let ck_a_min_high_ps = width
  end
  let pulse = pulse + 1
  let going = (rise_at lt 64n) * (pulse lt 60)
end
let ck500_min_high_ps = 1e6
let pulse = 1
let rise_at = 0
let going = 1
while going
  meas tran rise_at when v(ck500)=$&low rise=$&pulse td=36n
  meas tran fall_at when v(ck500)=$&low fall=1 td=$&rise_at
  let width = (fall_at - rise_at)*1e12
  if width lt ck500_min_high_ps
    let ck500_min_high_ps = width
  end
  let pulse = pulse + 1
  let going = (rise_at lt 62n) * (pulse lt 60)
end
let ck250_min_high_ps = 1e6
let pulse = 1
let rise_at = 0
let going = 1
while going
  meas tran rise_at when v(ck250)=$&low rise=$&pulse td=36n
  meas tran fall_at when v(ck250)=$&low fall=1 td=$&rise_at
  let width = (fall_at - rise_at)*1e12
  if width lt ck250_min_high_ps
    let ck250_min_high_ps = width
  end
  let pulse = pulse + 1
  let going = (rise_at lt 59n) * (pulse lt 60)
end

* waveforms for the word and margin checks of clocking_post.py
set wr_singlescale
set wr_vecnames
wrdata clocking.txt ck_a ck_b ck500 ck250 d_a d_b e_a e_b qda_0 qda_1 qda_2 qda_3 qdb_0 qdb_1 qdb_2 qdb_3 qea_0 qea_1 qea_2 qea_3 qeb_0 qeb_1 qeb_2 qeb_3 xdemux_da.ck_bar xdemux_da.serial xdemux_da.half xdemux_da.half_bar xdemux_da.first_delayed xdemux_da.first_bar xdemux_da.second xdemux_da.quarter xdemux_da.quarter_bar xdemux_da.next_0 xdemux_da.next_1 xdemux_da.next_2 xdemux_da.next_3 xdemux_ea.ck_bar xdemux_ea.serial xdemux_ea.half xdemux_ea.half_bar xdemux_ea.first_delayed xdemux_ea.first_bar xdemux_ea.second xdemux_ea.quarter xdemux_ea.quarter_bar xdemux_ea.next_0 xdemux_ea.next_1 xdemux_ea.next_2 xdemux_ea.next_3 xdemux_db.ck_bar xdemux_db.serial xdemux_db.half xdemux_db.half_bar xdemux_db.first_delayed xdemux_db.first_bar xdemux_db.second xdemux_db.quarter xdemux_db.quarter_bar xdemux_db.next_0 xdemux_db.next_1 xdemux_db.next_2 xdemux_db.next_3 xdemux_eb.ck_bar xdemux_eb.serial xdemux_eb.half xdemux_eb.half_bar xdemux_eb.first_delayed xdemux_eb.first_bar xdemux_eb.second xdemux_eb.quarter xdemux_eb.quarter_bar xdemux_eb.next_0 xdemux_eb.next_1 xdemux_eb.next_2 xdemux_eb.next_3

echo demux_hold_swing_mv = $&demux_hold_swing_mv
echo buf_delay_ps = $&buf_delay_ps
echo buf_skew_ps = $&buf_skew_ps
echo buf_rise_ps = $&buf_rise_ps
echo buf_fall_ps = $&buf_fall_ps
echo buf_rise_10_90_ps = $&buf_rise_10_90_ps
echo buf_power_mw = $&buf_power_mw
echo div_power_mw = $&div_power_mw
echo div_idle_power_mw = $&div_idle_power_mw
echo demux_power_mw = $&demux_power_mw
echo div_ck500_delay_ps = $&div_ck500_delay_ps
echo div_ck250_delay_ps = $&div_ck250_delay_ps
echo clk_word_period_ns = $&clk_word_period_ns
echo clk_word_idle_period_ns = $&clk_word_idle_period_ns
echo ck500_parked_mv = $&ck500_parked_mv
echo ck250_parked_mv = $&ck250_parked_mv
echo ck_a_parked_mv = $&ck_a_parked_mv
echo ck_a_min_high_ps = $&ck_a_min_high_ps
echo ck500_min_high_ps = $&ck500_min_high_ps
echo ck250_min_high_ps = $&ck250_min_high_ps

* cpu seconds of this ngspice process, for clocking_post.py to print as cpu_s. ngspice reports only wall
* time, and a dollar sign is a variable to it, so python reads /proc of the shell's parent.
shell python3 -c "import os; comm = lambda pid: open('/proc/%d/comm' % pid).read().strip(); stat = lambda pid: open('/proc/%d/stat' % pid).read().rsplit(')', 1)[1].split(); pid = os.getppid(); pid = pid if comm(pid) == 'ngspice' else int(stat(pid)[1]); assert comm(pid) == 'ngspice'; fields = stat(pid); print('ngspice cpu seconds: %.2f' % ((int(fields[11]) + int(fields[12])) / os.sysconf('SC_CLK_TCK')))"
.endc

.end
