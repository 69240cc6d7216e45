# Imaro receiver slice datasheet

Imaro receives one 2 Gb/s NRZ lane from the host board and delivers 16-bit words at 125 MHz in SKY130 at 1.8 V +-5%,
-40 C to 105 C. The analog lane samples at half rate on two complementary 1 GHz clocks (ck0, ck180) and takes a 20
uA reference current. Termination, a source-degenerated CTLE with a shelf in its degeneration and a Cherry-Hooper
gain stage drive a slicer bus shared by six StrongARM slicers. Each phase has a one-tap loop-unrolled DFE (slicers
at +h1 and -h1, SR latches, a mux steered by the other phase's decision and a retiming latch) and an error slicer,
and four CMOS 1:4 demultiplexers deliver rx_data[7:0] and rx_err[7:0] at 250 MHz. The SystemVerilog controller
rx_logic calibrates the slicer offsets, adapts h1 and dlev and checks PRBS7 on the word clock, and a Python model
turns pulse responses simulated at each corner into eye figures and the parameters on which the logic trains. The
benches sample the lane where a bang-bang clock recovery with an Alexander phase detector would lock (Lane).
dfe_phase is drawn, signed off as layout on its own, and simulated as its extraction in every bench that contains it
(Layout of dfe_phase).

Each table names the bench that made its figures and whether they come from the schematic, the model, the logic
bench or an extracted layout.

## Blocks

Each cell is one leaf subcircuit in analog/, and rx_lane (analog/rx_lane.spice) only instantiates them. Buses are
written here as h1[6:0] and are single nodes (h1_6 to h1_0) in the netlists. The last column gives the view in
which the cell ran in the whole run of the test command.

| Cell | Ports | Function | Whole run |
|---|---|---|---|
| rx_term | padp padn vcm vdd vss | 50 ohm poly termination a side to vcm, and the vcm divider (Front end) | schematic |
| rx_ctle | inp inn outp outn vcm cal ib_ctle pd vdd vss | source-degenerated CTLE with the calibration switches (Front end) | schematic |
| rx_gain | inp inn outp outn ib_gain pd vdd vss | Cherry-Hooper gain stage with its common-mode loop, drives the slicer bus (Front end) | schematic |
| rx_bias | iref pd ib_ctle ib_gain ib_dac ib_tail vdd vss | reference mirrors and the DAC unit current (Slicers and bias) | schematic |
| clk_buf | ckin ckout en vdd vss | gated clock buffer of one phase (Clocking) | schematic |
| dfe_phase | inp inn ck h1[6:0] offp[6:0] offn[6:0] sel force pick d pd ib_dac vdd vss | slicers at +h1 and -h1 with their DACs, SR latches, select mux and retiming latch of one phase (Slicers and bias) | extracted layout |
| err_slicer | inp inn ck h1[6:0] hsign dlev[7:0] off[6:0] e pd ib_dac vdd vss | error slicer of one phase with its dlev, h1 and offset DACs (Slicers and bias) | schematic |
| demux_1to4 | d ck ck500 ck250 q[3:0] en vdd vss | 1:4 demultiplexer of one decision stream (Clocking) | schematic |
| clk_div | ck0 ck500 ck250 clk_word en_demux vdd vss | dividers by 2, 4 and 8 with their own ck0 buffer (Clocking) | schematic |
| rx_lane | listed under Ports of rx_lane | the lane top: two clk_buf, clk_div, the front end, two dfe_phase, two err_slicer and four demux_1to4 | as its cells |

## Lane

The figures below come from the whole run of the test command of 2026-12-21 (a clean clone with an empty HOME, 50.9 minutes on
eight cores shared by every bench, 323.5 user and 3.1 system CPU minutes), from its lane bench with dfe_phase as its merged extraction,
the other blocks as schematic transistors and the channel model. Rows marked model come from the model steps of the
same bench run, on the pulse responses that it simulated.

| Figure | tt | ss | ff |
|---|---|---|---|
| bit errors in 254 compared bits (PRBS7, two PRBS9 aggressors) | 0 | 0 | 0 |
| latency from sent to received bit (bits) | 22 | 30 | 30 |
| energy per bit, vdd supply over the compared bits (pJ) | 11.37 | 9.64 | 13.56 |
| lock point against the pulse peak / the model's eye centre (ps) | -0.5 / +37.0 | -2.8 / +47.2 | +9.0 / +34.0 |
| early / late votes at the lock point, model | 65 / 63 | 64 / 64 | 64 / 64 |
| early / late votes on the transistor slicer bus | 55 / 73 | 58 / 69 | 57 / 70 |
| h0 / h1 / h2 / h3 at the lock point, model (mV) | 317.4 / 54.7 / 5.6 / 1.7 | 354.5 / 61.7 / 7.0 / 4.0 | 273.0 / 49.5 / 3.7 / 1.1 |
| eye without the DFE at the lock point, model on the victim's PRBS7 alone / transistors with both aggressors (mVppd) | 467 / 419 | 490 / 460 | 405 / 355 |
| eye with h1 removed at the lock point, model on the victim's PRBS7 alone / transistors with both aggressors (mVppd) | 566 / 516 | 595 / 566 | 503 / 445 |
| the model's eye on the run's own sequences at the lock point (mVppd), and its error (%) | 510, 1.2 | 557, 1.4 | 444, 0.2 |
| transistor eye with h1 removed at its best phase (mVppd), and that phase against the peak (ps) | 526, -38 | 578, -38 | 452, -25 |
| transistor eye width with h1 removed (UI) | 0.94 | 0.92 | 0.97 |
| budgeted model eye at the lock point / at the eye centre (mV) | 385.1 / 398.2 | 369.1 / 382.6 | 370.8 / 378.7 |
| h1 code, dlev code, from the logic's training on the model | 25, 137 | 30, 161 | 21, 112 |
| error-slicer decisions, clear mismatches / judged | 0 / 193 | 0 / 196 | 0 / 191 |
| clk_buf delay in the lane (ps) | 198 | 248 | 158 |
| slicer sampling instant after the buffered edge, data / error slicers (ps) | 56.7 / 51.5 | 78.0 / 62.9 | 46.9 / 42.3 |
| slicer-bus common-mode swing over the compared bits (mV) | 15.8 | 20.4 | 15.8 |
| mean pad differential over the compared bits (% of swing) | 0.022 | 0.135 | 0.118 |
| CPU seconds of the model steps, of the lane deck, and of the lane deck a simulated bit | 510, 457, 1.43 | 456, 419, 1.31 | 586, 651, 2.03 |

The lane bench (benches/lane.py) first runs the model bench's steps at its corner: single-UI pulses of the victim
and both aggressors through the channel and the lane without its demultiplexers, with the clocks and all six
slicers running, the DAC deck, a .noise run of the front end and a supply step of clk_buf. From the pulse responses it
finds the lock point and writes the word-level lane's parameter set, on which the logic's bring-up (verif/train.py
on Icarus) trims the six offset codes and adapts h1 and dlev. The whole lane then carries 381 bits of PRBS7 with
those codes and two independent PRBS9 aggressors at 0.3 and 0.7 UI, every driver starting at its pattern mean. The
demultiplexer outputs are sampled at the middle of each 250 MHz period, serialised with rx_data_0 first, aligned with
the sent bits and compared over 254 bits after 40 settling bits. The energy is the vdd supply energy over the
compared bits divided by their number, clock buffers included. The transistor eyes are taken on the compared bits at
the slicer bus, with h1 removed by least squares on the known bits where the table says so.

The lane samples where a bang-bang CDR with an Alexander phase detector would lock, since the clocks at ck0 and
ck180 come from outside the slice. Candidate phases run 1 ps apart over one UI around the pulse peak. At each, the
victim's PRBS7 and both PRBS9 aggressors are superposed from their pulse responses over the compared bits, launched
as the lane run launches them, and the edge is sampled half a UI after each data sample. A transition whose edge
sample agrees with the bit before it votes early, and one whose edge sample agrees with the bit after it votes late.
The lock point is the phase where the votes balance, interpolated between the last phase with more early votes and
the first with more late ones. The lane run launches the victim so that phase A's data slicers sample there, and
the same votes are counted on the transistor slicer bus half a UI after every compared decision. The eye centre is
the phase of the model's largest budgeted eye (Model).

With the CTLE shelf the lock point lies within 9 ps of the pulse peak at every corner (-0.5, -2.8 and +9.0 ps at
tt, ss and ff) and 34 to 47 ps after the model's eye centre, where the budgeted eye is 8 to 14 mV below its best. h1
there is 49 to 62 mV, 17 to 18% of h0, while h2 and h3 stay under 8 mV, so the h1 code trains to 21 to 30 and the DFE
carries h1. The eye without the DFE is open at the lock point as well (355 to 460 mVppd on the transistors), so a
lane run alone would not show a broken select path. The decision bench exercises that path with h1 of 80 and 140 mV
(rows r1_pattern_errors and hold_case_errors). On the transistor slicer bus the votes at the lock point lean late
(55 to 58 early against 69 to 73 late), so a detector on the transistor bus would settle a little earlier, toward the
eye centre.

A run compares 254 bits and proves no low error rate. ngspice's devices are silent in transient, so the runs hold no
noise.

![eye at the slicer input, tt](img/eye_tt.png)

Slicer input with h1 removed at tt (lane bench, tt, whole run of the test command of 2026-12-21, transistors with
dfe_phase extracted, left) and the model's levels for the same bits, aggressor sequences and phases (pulse responses
of the same run superposed, right). Each trace is one of the compared bits over one UI around the CDR lock point,
where the lane samples, with h1 fitted by least squares on the known bits at every phase, as for the model_agreement
row. The arrows give the eye at the lock point (516 and 510 mVppd), and the dashed line marks the model's eye
centre, 37 ps ahead of it.

![eye at the slicer input, ss](img/eye_ss.png)

The same at ss (lane bench, ss, the same run, transistors with dfe_phase extracted, and the model), 566 and 557
mVppd at the lock point, with the eye centre 47 ps ahead of it. Both figures come from `python3 doc/plots.py eye
RUN --corner CORNER` (`make plots`).

### Lane at 2.5 Gb/s

The lane bench takes the bit rate as an option, and the lane_2g5 bench (`python3 benches/lane.py --rate 2.5e9`) runs
the same steps at 2.5 Gb/s with ck0 and ck180 at 1.25 GHz, the word clock at 156.25 MHz and every time that is a share
of a period scaled with it. Times set by the blocks or the channel stay as at 2 Gb/s. Only tt is run at 2.5 Gb/s,
for the stretch row prbs_2g5. clocking_tb runs only at 2 Gb/s, so the demultiplexer margins at 1.25 GHz are covered
only by the lane's own comparison of the data and error words.

| Figure (lane_2g5 and lane benches, tt, whole run of the test command of 2026-12-21, dfe_phase extracted) | 2.5 Gb/s | 2 Gb/s |
|---|---|---|
| bit errors / bits compared (PRBS7, two PRBS9 aggressors) | 0 / 254 | 0 / 254 |
| latency from sent to received bit (bits) | 27 | 22 |
| lock point against the pulse peak / the model's eye centre (ps) | +18.5 / +48.5 | -0.5 / +37.0 |
| early / late votes at the lock point, model / transistor slicer bus | 64 / 64, 66 / 62 | 65 / 63, 55 / 73 |
| h0 / h1 / h2 / h3 at the lock point, model (mV) | 277.4 / 75.0 / 7.0 / 3.3 | 317.4 / 54.7 / 5.6 / 1.7 |
| h1 code, dlev code | 38, 120 | 25, 137 |
| offset codes offp_a, offn_a, offp_b, offn_b, off_ea, off_eb | 2, 1, 2, 1, -1, -1 | 2, 1, 2, 1, -1, -1 |
| eye without the DFE at the lock point, transistors (mVppd) | 266 | 419 |
| eye with h1 removed, at the lock point / best phase, transistors (mVppd) | 404 / 431 | 516 / 526 |
| eye width with h1 removed, transistors (UI) | 0.97 | 0.94 |
| the model's eye on the run's own sequences at the lock point (mVppd), and its error (%) | 387, 4.1 | 510, 1.2 |
| budgeted model eye at the lock point / at the eye centre (mV) | 262.4 / 308.7 | 385.1 / 398.2 |
| error-slicer decisions, clear mismatches / judged | 0 / 198 | 0 / 193 |
| energy per bit (pJ) | 9.69 | 11.37 |
| CPU seconds of the model steps, of the lane deck, and in all | 498, 402, 907 | 510, 457, 975 |

The budgeted model eye at 2.5 Gb/s takes the same deductions as at 2 Gb/s (Model), in a UI of 400 ps, and no row
reads it. A run compares 254 bits and proves no low error rate, as at 2 Gb/s.

## Ports of rx_lane

| Port | Direction | Description |
|---|---|---|
| padp, padn | in | receiver pads, AC-coupled by the channel's 3.3 nF capacitors |
| ck0, ck180 | in | 1 GHz clock phases, rail to rail |
| iref | in | 20 uA into the pin |
| cal | in | 1 opens the pad switches of rx_ctle and ties its gates to vcm |
| force, pick | in | force = 1 routes slicer P (pick = 1) or N (pick = 0) of both phases to d |
| pd | in | 1 powers down rx_ctle, rx_gain and the front-end bias currents, and holds the DAC enables of all six slicers low |
| en_clk | in | 1 runs both clk_buf, 0 parks the slicer clocks low |
| en_demux | in | 1 runs ck500, ck250 and the demultiplexers, 0 parks them |
| h1[6:0] | in | unsigned h1 code, shared by all six slicers |
| offp_a, offn_a, offp_b, offn_b [6:0] | in | two's complement offset codes of the data slicers |
| off_ea, off_eb [6:0] | in | two's complement offset codes of the error slicers |
| dlev[7:0] | in | unsigned error-slicer level |
| rx_data[7:0] | out | eight consecutive decisions, rx_data_0 the earliest, changing on the rising edge of ck250 |
| rx_err[7:0] | out | error-slicer decisions of the same bits |
| clk_word | out | 125 MHz word clock, toggles on the falling edge of ck250 |
| vdd, vss | supply | 1.8 V |

Error slicer A (ck0) compares against dlev + h1 and error slicer B (ck180) against dlev - h1, because the lane top
ties hsign to vdd and vss. A slicer decides 1 when inp - inn lies above its threshold. In dfe_phase, sel = 1 (the
previous bit was 1) selects slicer P at +h1 and sel = 0 selects slicer N at -h1. Codes are at 1.8 V logic levels.

## Channel model

host_lane is the host board lane from the bench driver to the receiver pads. Each of its six conductors (the victim
pair and two neighbouring pairs) is a 50 ohm stripline of 4.0 ns with 3 ohm of dc resistance. The bulk of the delay
is one lossless line of 3.6 ns, and the loss sits in four 0.1 ns segments with parallel R-L rungs for the skin
effect and series R-C rungs for the dielectric loss. A 90 ps connector of three pi sections a pin couples aggressor
1 (nearer) and aggressor 2 (farther) into the victim by mutual inductance. Every pad at both ends carries 200 fF,
and the victim is AC-coupled by 3.3 nF a side ahead of the receiver pads. The model is valid to about 5 GHz.

The figures come from the channel bench (`signoff sim signoff/imaro.toml channel`, channel model) at tt in the whole
run of the test command of 2026-12-21. The channel has no corner dependence, and the run's ss and ff gave the same
values.

| Figure | Value | Limit |
|---|---|---|
| differential loss at 1 GHz, pads included (dB) | 14.27 | at least 14.0 |
| far-end crosstalk from aggressor 1 at 1 GHz (dB) | -35.31 | at least -36.0 |
| far-end crosstalk from aggressor 2 at 1 GHz (dB) | -35.71 | at least -36.0 |
| transient pulse against the inverse FFT of S21, worst sample (% of peak) | 0.41 | at most 5 |
| passband transfer at 4 MHz (dB) | -0.32 | |
| peak of a 500 ps pulse of 0.8 V open-circuit differential (mV) | 165.6 | |

![host_lane loss and crosstalk](img/channel_loss.png)

Differential transfer of the victim and far-end crosstalk from each aggressor, from the .ac run of the channel bench
(channel bench, tt, whole run of the test command of 2026-12-21, channel model), generated by `python3 doc/plots.py
channel RUN`. Above 5 GHz the model is not valid.

The coupling capacitors were chosen so that a host that parks its output during idle leaves little baseline at wake.
The park bench starts from either parked level, sends PRBS7 from the wake instant and compares the mean pad
differential over the PRBS7 period that ends 2048 ns after wake with a run that never parked.

| Figure (park bench, whole run of the test command of 2026-12-21, schematic rx_term and channel model) | tt | ss | ff |
|---|---|---|---|
| baseline 2048 ns after wake, worse parked level (% of the 800 mVppd swing) | 0.14 | 0.22 | 0.08 |

## Front end

rx_term terminates each pad with 50 ohm of kit poly to vcm, which a 30 k and 60 k poly divider sets at two thirds of
vdd. rx_ctle is one source-degenerated lvt NMOS pair (1.0 mA a side, 20 tail units of the 50 uA mirror) with 331 ohm
poly loads and series transmission gates that cal opens. Its degeneration is xrs (550 ohm) with xcs (1.06 pF) across
it, and a shelf of xr2 (450 ohm) in series with xc2 (2.0 pF) also across xrs. The shelf lowers the degeneration from
550 to 250 ohm between about 80 and 180 MHz, where it takes the host lane's slow skin-effect tail, and moves the zero
of xcs up to about 600 MHz, so the CTLE leaves h1 to the DFE instead of cancelling it. xrs alone sets the dc gain.
rx_gain is a Cherry-Hooper stage: a degenerated transadmittance pair drives a tailless transimpedance pair through
lvt source followers with their bodies tied to their sources, and a common-mode loop holds the slicer bus at
0.64 vdd. The followers need an isolated p-well.

The frontend bench (`signoff sim signoff/imaro.toml frontend`, schematic) drives rx_term, rx_ctle, rx_gain and
rx_bias from the pads through 50 ohm a side, with both dfe_phase (extracted) and both err_slicer on the bus, clocked
through clk_buf. It runs at -40, 27 and 105 C at each corner. Compression is the loss of the 250 MHz fundamental at
the slicer bus for 500 mVppd against a small-signal reference, and the gain at 250 MHz is that reference's from the
pads to the bus. These two transients run only at ss, -40 and 105 C, where compression and the saturation margin are
rows, so the cells of the other runs are blank. The common-mode loop is broken at the amplifier output by double
injection. The power-down current is the supply current of rx_term, rx_ctle, rx_gain and rx_bias with pd asserted
and the pads open.

| Frontend bench, whole run of the test command of 2026-12-21 | Phase margin (degrees) | Crossover (MHz) | Power-down current (uA) | Compression (dB) | Least Vds - Vdsat in rx_gain (mV) | Gain at 250 MHz (dB) | Slicer-bus common mode (V) | CPU (s) |
|---|---|---|---|---|---|---|---|---|
| tt, -40 C | 79.9 | 72 | 69.7 |  |  |  |  | 17 |
| tt, 27 C | 82.6 | 56 | 69.5 |  |  |  |  | 14 |
| tt, 105 C | 85.0 | 43 | 69.5 |  |  |  |  | 15 |
| ss, -40 C | 85.4 | 38 | 61.0 | 0.866 | 125 | 7.79 | 1.090 | 104 |
| ss, 27 C | 86.0 | 36 | 61.0 |  |  |  |  | 14 |
| ss, 105 C | 87.1 | 31 | 60.9 | 0.647 | 141 | 5.87 | 1.094 | 88 |
| ff, -40 C | 76.9 | 94 | 80.7 |  |  |  |  | 24 |
| ff, 27 C | 80.9 | 69 | 80.5 |  |  |  |  | 17 |
| ff, 105 C | 84.6 | 49 | 83.1 |  |  |  |  | 16 |

The front-end cells are schematic transistors and the two dfe_phase on the bus are the extraction. The shelf and the
higher loads raise the gain at 250 MHz, so compression at ss, -40 C is 0.87 dB against 0.32 dB on the single-zero
CTLE (last whole run before the shelf), inside the 1 dB row.

frontend_tb (`signoff sim signoff/imaro.toml frontend_tb`, schematic) loads the slicer bus with an estimate of six
slicers (150 fF) and 50 fF of wire a side, and reads gains from the pads to the slicer bus, DC gain at 1 MHz. The
deck holds no row, the whole run did not run it, and the design notes record no run of it since the shelf. Its
figures below were measured on the single-zero CTLE that the shelf replaced (xrs and xcs alone, 25 tail units, 265
ohm loads) and do not describe the present cell. On the scratch small-signal deck of the design notes the shelf
raised the dc gain by about 20% (0.50 against 0.42 from the pads' open-circuit drive to the bus at 10 MHz) and the
gain at 250 MHz by 4.5 dB at tt (design notes, Front end and DFE at the lock point).

| Figure (frontend_tb, before the CTLE shelf) | tt, 27 C | ss, 1.71 V, -40 C | ss, 1.71 V, 105 C | ff, 1.89 V, -40 C |
|---|---|---|---|---|
| DC gain (dB) | -0.98 | 0.96 | -0.70 | -1.11 |
| gain at 1 GHz over DC (dB) | 9.01 | 9.37 | 9.61 | 7.75 |
| peak gain (dB) at frequency (GHz) | 8.97 at 1.55 | 10.33 at 0.98 | 9.16 at 1.26 | 8.64 at 2.00 |
| compression, 500 mVppd at 250 MHz (dB) | 0.13 | 0.32 | 0.22 | 0.21 |
| least Vds - Vdsat in rx_gain (mV) | 213 | 155 | 139 | 172 |
| slicer bus common mode (V) | 1.151 | 1.091 | 1.095 | 1.207 |
| supply current (mA) | 8.06 | 7.34 | 7.25 | 9.08 |

At tt rx_ctle draws 1.68 mA (3.0 mW) and rx_gain 5.24 mA (9.4 mW), against 4.5 and 9.0 mW in the plan's budget. Both
come from a DC operating point of the slicer lane that the pulse deck builds (rx_lane without demultiplexers and
divider, pads quiet, clocks low), the rx_gain figure on the front end before the shelf, which left rx_gain as it was
(design notes, Front end and DFE at the lock point).

The termination measures 50.5 ohm a side at tt, 58.2 ohm at ss, 105 C and 43.3 ohm at ff, -40 C (schematic, outside
the whole run), outside the plan's +-10% at both extremes.

## Model

The model (model/) takes the pulse responses, DAC steps, front-end noise and clk_buf supply sensitivity that the
model bench simulates at the same corner (`signoff sim signoff/imaro.toml model`). Its eye height is the
peak-distortion inner eye with h1 removed and both aggressors at their worst phase, less 2 x 7.0 sigma of the
front-end noise, less twice the residual offset after trim and less one DAC step. The residual offset is the
specification's 10 mV. The eye width takes from the peak-distortion width 2 x 7.0 x 1.5 ps of clock jitter, 10 ps of
duty-cycle error and the clk_buf delay change for an assumed 50 mV supply step. The eye height, width and aggressor
cost are read at the eye centre, the phase of the largest budgeted eye, and the model bench also prints the budgeted
eye at the lock point, where the lane samples (Lane). The error rate is a Gaussian estimate at the eye centre from
the front-end noise and the clock jitter, and the transistor runs prove no low error rate.

| Figure (model bench, whole run of the test command of 2026-12-21, model) | tt | ss | ff | Limit |
|---|---|---|---|---|
| eye_height, at the eye centre (mV) | 398.2 | 382.6 | 378.7 | at least 60 at ss |
| eye_width (UI) | 0.78 | 0.73 | 0.83 | at least 0.35 at ss |
| aggressor_cost (%) | 19.5 | 21.8 | 18.0 | at most 30 at ss |
| budgeted eye at the lock point (mV) | 385.1 | 369.1 | 370.8 | |
| lock point against the pulse peak / the eye centre (ps) | -0.5 / +37.0 | -2.8 / +47.2 | +9.0 / +34.0 | |
| h0 / h1 / h2 / h3 at the lock point (mV) | 317.4 / 54.7 / 5.6 / 1.7 | 354.5 / 61.7 / 7.0 / 4.0 | 273.0 / 49.5 / 3.7 / 1.1 | |
| peak-distortion inner eye with both aggressors, at the eye centre (mV) | 443.2 | 429.7 | 421.2 | |
| front-end noise at the slicer bus (mV rms) | 1.62 | 1.79 | 1.44 | |
| clk_buf delay change for 50 mV of supply (ps) | 7.2 | 11.0 | 4.5 | |
| error-rate estimate at the eye centre (log10) | -3656 | -2815 | -4137 | |

The model takes its block decks at each corner with dfe_phase as its extraction and the other blocks as schematic
transistors. The aggressor cost stays under 30% at tt and ff as well, where the specification sets no
limit. The slicer bench measured at most 9.6 mV after trim over its 30 mismatch samples at tt in the whole run
(sample 11, the next worst 4.4 mV). At ss its 30 samples on the extraction with the rp-rn equaliser gave 4.1 mV worst
after trim over the 27 that gave offsets, and at ff 6.4 mV on the extraction before the equaliser, in runs of their
own outside CI before the stacked retiming latch and the pd devices (listed in signoff/pending). These lie below the
10 mV that the budget takes, the tt sample only just, and the benches share no results, so the budget keeps the
specification's figure.

![error-rate estimate against sampling phase, tt](img/bathtub_tt.png)

Model estimate against sampling phase at tt (model bench, tt, whole run of the test command of 2026-12-21, model on
the block decks). The upper plot gives the peak-distortion inner eye with h1 removed and both aggressors at their
worst phase, and the eye after the voltage budget. The lower plot gives the Gaussian error-rate estimate of the
budget at each phase, which assumes 1.62 mV rms of front-end noise, 1.5 ps rms of clock jitter, 10 mV of residual
offset and a 2.24 mV DAC step, and holds no other noise. Estimates below 1e-40 are drawn at 1e-40. The dashed lines
mark the CDR lock point, 0.5 ps ahead of the pulse peak, and the eye centre, 37.5 ps ahead of it. Generated by
`python3 doc/plots.py bathtub RUN --corner tt` (`make plots`).

## Slicers and bias

Each slicer is a StrongARM with an NMOS input pair of 2 um and an equal reference pair, each pair on its own
600 uA current-source tail behind a clock switch. The threshold is the difference of the reference pair's gate
voltages, the reference lines refp and refn, so it does not depend on the pair's gain or on the common mode of
either pair. A skewed inverter on each regeneration node, sized for its timed rising edge, keeps the load on rp and
rn the same whatever the SR latch holds. In dfe_phase an equaliser (xeqr, a 1 um pmos with its gate on ck) joins rp
and rn while ck is low, because on the drawing the late fall of a buffer output otherwise left the last decision on
them at ss. In dfe_phase the latch sets its node ql through one PMOS driven by rp inverted twice and resets it
through NMOS on rn inverted once, qb mirrors it, and a weak inverter pair holds the state while the strongarm
resets. q is a static inverter from qb, so the mux never loads the latch's own nodes. A pass-gate mux steered by sel
selects qp or qn. The retiming latch (transparent while ck is low) takes m through a clocked inverter of two
parallel stacks into its storage node la, and drives d through a 6 / 3 um inverter, so that la and d settle well
before the latch closes at ss (row retiming_latch_setup). err_slicer keeps a NOR SR latch and has a retiming latch of
the same kind, whose la drives e through two minimum inverters and a 4 / 2 um driver. The two inverters delay e for
the hold of the error demux, because e drives no select gates and would otherwise move sooner than d. d and e both
hold from the rising edge after their sampling edge to the falling edge after that, when the demux takes them. The
strongarm of err_slicer also joins the tails of the input and reference pairs while ck is low.

Each reference line hangs from a unit poly resistor (res_high_po_0p69, 3.13 um, about 2 kohm) below a common-mode
resistor, and binary current-steering DACs move unit currents between the two lines. A unit cell is a unit
device on ib_dac, an enable switch at its drain and two steering switches, and bit k has 2^k cells. The sum of
the currents on the two lines never changes, so their common mode stays near 0.64 of vdd, where rx_gain holds the
slicer bus. A bank of fixed units centres code zero. A step is two unit currents through one resistor. dfe_phase
has an h1 DAC and an offset DAC a slicer (offp and offn in two's complement, bit 6 steered the other way).
err_slicer sums an 8-bit dlev DAC, an h1 DAC whose bits hsign inverts through pass-gate muxes, and its offset
DAC. The DAC enable of each cell is recharged on every high phase of ck through a PMOS in series with one that pd
cuts, and bled by a long device whose gate is ib_dac, so the DACs and the tail bias stop about 100 ns after the
clock stops. A minimum NMOS on pd pulls the enable low within a nanosecond of pd rising and holds it there through
an idle of any length, since ib_dac floats in power-down and the bleed device then no longer conducts.

| Port | dfe_phase | err_slicer | Description |
|---|---|---|---|
| inp, inn | in | in | slicer bus |
| ck | in | in | buffered phase clock; the slicers sample on its rising edge |
| h1[6:0] | in | in | unsigned h1 code |
| offp[6:0], offn[6:0] | in | | two's complement offset codes of slicers P and N |
| sel | in | | previous decision, from the other phase's d; 1 selects slicer P at +h1 |
| force, pick | in | | force = 1 routes slicer P (pick = 1) or N (pick = 0) to d |
| hsign | | in | 1 adds h1 to dlev, 0 subtracts it |
| dlev[7:0] | | in | unsigned error-slicer level |
| off[6:0] | | in | two's complement offset code |
| d | out | | retimed decision |
| e | | out | retimed error decision |
| pd | in | in | 1 holds the DAC enables low |
| ib_dac | in | in | DAC unit bias from rx_bias |
| vdd, vss | supply | supply | 1.8 V |

rx_bias holds a quarter of vdd across twelve units of the slicers' resistor with a small loop (PMOS input pair,
1 pF), and copies that current eight times into the ib_dac diode of 256 unit cells, about 0.57 uA a unit at tt.
The DAC step is then a fixed fraction of vdd at every corner and temperature. The loop keeps running in
power-down, when the diode branch is cut and ib_dac keeps its charge. rx_bias also mirrors iref into 50 uA for
rx_ctle and 100 uA for rx_gain, cut at their drains in power-down.

| Figure (model bench DAC deck, whole run of the test command of 2026-12-21; data slicers extracted, error slicers schematic) | tt | ss | ff |
|---|---|---|---|
| data slicer h1 step near the lane's codes, P / N (mV a code) | 2.21 / 2.28 | 2.11 / 2.15 | 2.38 / 2.38 |
| error slicer h1 and dlev steps (mV a code) | 2.34, 2.34 | 2.21, 2.21 | 2.46, 2.46 |

The dac bench finds each slicer's threshold by successive approximation at each code point, on a slicer instance
and deck of its own, runs a memory deck at one code (h1 = 40, and dlev = 72 on the error slicers), and the delay
bench runs the decision delay deck.

| Figure (dac and delay benches, whole run of the test command of 2026-12-21; data slicers extracted, error slicers schematic) | tt | ss | ff | Limit |
|---|---|---|---|---|
| linearity, data slicers P / N (steps from a line) | 5.00 / 4.55 | 2.99 / 1.09 | 10.29 / 6.80 | at most 0.5 |
| linearity, error slicers A / B (steps) | 1.05 / 1.09 | 1.69 / 0.59 | 2.57 / 1.16 | at most 0.5 |
| threshold memory, data slicers P / N (steps) | 0.18 / 0.17 | 0.54 / 0.53 | 0.17 / 0.22 | at most 0.5 |
| threshold memory, error slicers A / B (steps) | 0.16 / 0.16 | 0.17 / 0.17 | 0.15 / 0.15 | at most 0.5 |
| searches ended at the edge of their range | 0 | 0 | 0 | |
| power of the six slicers (mW) | 5.73 | 4.61 | 7.17 | |
| cycles with both StrongARM buffer outputs (rpb, rnb) above half supply, delay bench | 0 | 0 | 0 | at most 0 |
| least level of the winning side of rp and rn, delay bench (V) | 1.114 | 1.085 | 1.112 | |

No search ended at the edge of its range. The data slicers' threshold memory is 0.54 steps at ss, just above the
row's 0.5 steps, where the history of ones and zeros before the decision moves the threshold. The error slicers,
whose reference lines carry 0.5 pF and whose tails are joined in reset, keep at most 0.17 steps. The data slicers'
deviation from a line is a compression at both ends of their range on the drawing, which the design notes trace to
the clock's coupling into the strongarm tails (Threshold memory of the drawn data slicers). dac_linearity_steps and
threshold_memory_steps are missed and stand in signoff/pending.

The delay bench counts, in all six slicers at 20 mV of input, the clock cycles in which the buffer outputs rpb and
rnb of a StrongARM are both above half supply. Both high set and reset the SR latch together, and the latch then
takes whichever buffer recovers first. The buffers switch at 0.96 V at tt, 0.98 V at ss, 105 C and 1.10 V at ff,
105 C (DC sweep of the design review), and the least level of the side that wins the decision stays above them.

### Layout of dfe_phase

layout/dfe_phase.py draws dfe_phase, 159.35 x 87.75 um (13,983.0 um2), and its merged extraction carries 1,577.1 fF
of capacitors. The DAC unit arrays carry dummies at their edges and the reference capacitors stand over the h1
arrays. The two strongarms are mirror images, each with its input and reference pairs interleaved. The buffers of rp
and rn stand in a row of their own between the cross-coupled pair and the SR latch, so rp and rn run straight to
them without a parallel run, and the select gates stand over the mux in the middle. The equaliser xeqr of each
strongarm stands right of its load strip, with its drains dropped onto the rp and rn lines to the buffers. The
second stack of the retiming latch's clocked inverter is drawn in the mux row, and the pd devices of the DAC enable
in the enable cell of the control row. `signoff run signoff/dfe_phase.toml` in the whole run of the test command of
2026-12-21 found no DRC violation (the kit's KLayout deck and Magic's full rules), matched 314 devices and 32 ports
in LVS, caught its layout fault (dfe_phase_equaliser_gate) and ended SIGNOFF PASS. signoff/imaro.toml simulates
dfe_phase as its merged extraction (`make layout`: Magic's netlist with equal parallel devices merged into
multiplied ones and every capacitor kept), so every bench that lists dfe_phase runs the drawn block.

![dfe_phase](img/dfe_phase_layout.png)

The picture is generated by layout/dfe_phase.py.

| Clock to selected decision, 20 mV, ss, extracted (ps) | -40 C | 105 C |
|---|---|---|
| phase_delay deck, select pinned, d loaded by 20 fF | 462.5 | 500.0 |
| delay bench, select pinned, d loaded by the other phase and a demux | 467.7 | 490.8 |
| decision bench, both phases with their demuxes and error slicers, select moving | 531.5 | 544.1 |

The figures come from the whole run of the test command of 2026-12-21 (`signoff run signoff/dfe_phase.toml` for
phase_delay, the delay and decision benches of signoff/imaro.toml), all on the extraction. The specification's 700 ps
holds with margin, but the plan's 400 ps design target (row decision_delay_target_ps, delay bench) is missed on the
extraction. On the schematic of the block with the equaliser, before the second stack of the retiming latch and the
pd devices, the same three measurements gave 286.0 / 321.3, 291.2 / 328.4 and 293.6 / 351.8 ps at -40 / 105 C
(`signoff sim signoff/dfe_phase.toml phase_delay --corner ss --schematic` and the delay and decision benches with
--schematic). The schematic has not been measured since those changes.

The decision bench's slowest bit is one where m lies between the two slicers' outputs while s moves, so m sags just
below half supply and counts as settled only when the mux has turned (design notes, Threshold memory of the drawn
data slicers). In the whole run at ss the selected q held at least 1.5690 V high at
-40 C and 1.5389 V at 105 C while the retiming latch was transparent, against 1.539 V at
10% of the rail below vdd, so at 105 C it dipped to the edge of that band. s and sb reached 90% of their swing 234.6
and 250.2 ps after sel at -40 C (231.4 and 245.9 ps at 105 C). The retiming latch's own setup, from la within 10% of
its rail to the closing clock edge, was 119.6 ps at -40 C and 138.6 ps at 105 C, against the 100 ps of the row
retiming_latch_setup. With a single stack and a 4 / 2 um d driver it had been 52.2 and 44.7 ps (design notes,
Retiming latch setup at the slow corner). Before the equaliser, the wiring of rp and rn was worth about 66 ps at ss,
the outputs of their buffers 24 to 60 ps and the q nodes about 31 ps (phase_delay copies of the extraction with
those capacitors removed, design notes).

## Clocking

clk_buf is a NAND gate and three inverters for one phase, with en retimed by a flop on the falling edge of ckin.
clk_div has its own two-inverter buffer on ck0, which is never gated, and TSPC dividers on the rising edge of ck0
for ck500, ck250 and clk_word. en_demux parks ck500 and ck250 low while the dividers and clk_word keep running.
demux_1to4 captures d on the falling edge of its own phase clock, half a period after the retiming latch of
dfe_phase or err_slicer has closed, and retimes four bits to the rising edge of ck250. After a ck250 edge launched
by the ck0 rising edge R, phase A's q_i holds the bit sampled at the ck0 edge R - 6 ns + i ns and phase B's q_i
the bit sampled at the ck180 edge R - 5.5 ns + i ns, so rx_data_0 to rx_data_7 are consecutive bits.

The figures come from clocking_tb (`signoff sim signoff/imaro.toml clocking_tb --corner CORNER`, schematic) in the
whole run of the test command of 2026-12-21, with about 200 fF of estimated slicer clock load on each clk_buf. Its d
and e come from ideal latches on the buffered phase clocks, settling 1,060 ps after the sampling edge or moving 120 ps
after the falling edge.

| Figure | tt | ss | ff |
|---|---|---|---|
| clk_buf delay (ps) | 200 | 252 | 159 |
| clk_buf output rise, 20 to 80% (ps) | 47 | 56 | 38 |
| one clk_buf with its load (mW) | 1.67 | 1.53 | 1.83 |
| clk_div, running / en_demux = 0 (mW) | 0.31 / 0.13 | 0.29 / 0.12 | 0.34 / 0.14 |
| ck0 rising edge to ck500 (ps) | 429 | 564 | 343 |
| one demux_1to4 (mW) | 0.11 | 0.10 | 0.12 |
| least capture setup / hold (ps) | 456.6 / 92.0 | 453.8 / 91.6 | 461.1 / 90.7 |
| least setup / hold at the ck500 edges (ps) | 122.7 / 126.7 | 154.3 / 179.6 | 97.9 / 92.6 |
| least setup / hold at the ck250 edges (ps) | 1014.7 / 94.2 | 1017.2 / 148.3 | 1017.3 / 58.9 |
| bits out of order in the words | 0 of 96 | 0 of 96 | 0 of 96 |
| CPU seconds of the deck | 149 | 142 | 171 |

The CPU seconds are those of the deck's own ngspice process, which the deck reads from /proc as it ends, since
ngspice reports only wall time. The demultiplexers that take e behind the present err_slicer, with its two delaying
inverters, are judged in the decision bench (rows error_capture_setup and error_capture_hold, Specification rows).

The dividers have no reset. Started from arbitrary states (with the earlier three-inverter buffer), they divided
correctly from the first clock edge on, but one shortened pulse can appear before it, so the logic must stay in
reset over the first word clocks.

## Logic

rx_logic is the SystemVerilog controller of the lane. It runs on clk_word (125 MHz) with an asynchronous reset
(rst_n, active low) that sets every register and output to a known value. The reset must be held over the first
word clocks after power-up, because clk_div has no reset of its own. The logic takes rx_data and rx_err from the
demultiplexers, builds 16-bit words, drives the lane's control pins and code buses, and holds the codes in its
registers through idle. The lane's force pin is named force_pick in the RTL, because force is a Verilog keyword.

| Port | Direction | Description |
|---|---|---|
| clk_word | in | 125 MHz word clock from clk_div |
| rst_n | in | asynchronous reset, active low |
| rx_data[7:0] | in | data byte from the demultiplexers, changing on the rising edge of ck250 |
| rx_err[7:0] | in | error-slicer byte of the same bits |
| reg_write | in | register write strobe, taken on the rising edge of clk_word |
| reg_address[3:0] | in | register address for reads and writes |
| reg_wdata[15:0] | in | register write data |
| reg_rdata[15:0] | out | register at reg_address (combinational read) |
| cal | out | to rx_lane cal, high during offset calibration |
| force_pick | out | to rx_lane force, high during offset calibration |
| pick | out | to rx_lane pick, the slicer that a calibration pass trims |
| pd | out | to rx_lane pd, high in power-up, idle and fail |
| en_clk | out | to rx_lane en_clk |
| en_demux | out | to rx_lane en_demux |
| h1[6:0] | out | h1 code, unsigned, zero at the pins during calibration |
| dlev[7:0] | out | error-slicer level, unsigned, zero at the pins during calibration |
| offp_a[6:0], offn_a[6:0], offp_b[6:0], offn_b[6:0] | out | data-slicer offset codes, two's complement |
| off_ea[6:0], off_eb[6:0] | out | error-slicer offset codes, two's complement |
| data_word[15:0] | out | received word, bit 0 the earliest bit |
| ready | out | sequencer in mission |
| locked | out | PRBS7 checker locked |
| cal_fail | out | offset calibration failed (STATUS gives the slicer) |
| adapt_fail | out | h1 or dlev pushed past an end of its range (STATUS gives which) |

### Word stage

rx_data changes 2 ns after each edge of clk_word. The byte present at the falling edge of clk_word is the first
byte of a word (bits 0 to 7), and the word is formed on the next rising edge with the byte then present as bits 8
to 15. rx_err is assembled alongside, so err_word bit k belongs to data_word bit k. Even bits come from phase A.

### Sequencer

| State | Code | cal, force_pick | pd | en_clk, en_demux | Leaves |
|---|---|---|---|---|---|
| power-up | 0 | 0 | 1 | 0 | after 131,072 word clocks (1.049 ms), for vcm to charge the coupling capacitors |
| bias | 1 | 0 | 0 | 1 | after 160 word clocks (1280 ns), to calibration |
| calibration | 2 | 1 | 0 | 1 | to adaptation when done, to fail on cal_fail or after 8192 word clocks |
| adaptation | 3 | 0 | 0 | 1 | to mission after 640 updates or on adapt_fail, to fail after 8192 word clocks |
| mission | 4 | 0 | 0 | 1 | to idle when idle is set, to bias on restart |
| idle | 5 | 0 | 1 | 0 | to wake when idle is cleared |
| wake | 6 | 0 | 0 | 1 | to mission after 160 word clocks (1280 ns), back to idle when idle is set again |
| fail | 7 | 0 | 1 | 0 | to bias on restart |

Calibration and adaptation can each be skipped with a control bit, and the codes in the registers are then used as
written. A restart clears every failure flag, and an engine whose state the sequencer leaves stops at once. The
failure state is safe: the front end and the slicer clocks are off, and every code stays in its register.
adapt_fail does not stop the sequencer. Adaptation stops with both codes where they are, the lane goes on to
mission, and the flag stays set in the status register. In idle the codes at the lane pins do not change.

### Offset calibration

Calibration runs with cal and force_pick asserted and with h1 and dlev driven to zero at the pins, so every slicer
sees only the front end's zero input. Each slicer's 7-bit code is found by successive approximation from the top
bit. A step writes the trial code, waits 8 words for the lane to settle and counts the slicer's ones over 16 words
(128 decisions). The trial bit is kept when more than 64 decisions are ones, which means that the threshold still
lies below zero. The trimmed threshold therefore ends up to one step below zero, or a little further where a step's
threshold lies within the noise of zero. The first pass (pick = 1) trims the P data slicers of both phases and both
error slicers at once, from the even and odd bits of data and error words. The second pass (pick = 0) trims the N
data slicers. The ones of each word are added a word clock after it, and the trial bit is decided in a word clock of
its own before the code is written. A step therefore takes 26 word clocks while the lane stays live, and the 14
steps of the two passes take 364 word clocks (2.91 us).

cal_fail is raised when a slicer's result reaches either end of its range (-64 or +63), or when a step does not
collect its decisions within 64 word clocks. Decisions count only after the lane has run for 4 words with pd low
and en_clk and en_demux high. The status register gives the slicer's index and whether a time-out was the cause.
On a time-out the index is that of the first slicer of the step (0 or 1).

| Index | Slicer | Code |
|---|---|---|
| 0 | phase A, P | offp_a |
| 1 | phase A, N | offn_a |
| 2 | phase B, P | offp_b |
| 3 | phase B, N | offn_b |
| 4 | error slicer A | off_ea |
| 5 | error slicer B | off_eb |

### Adaptation

h1 and dlev adapt by sign-sign LMS. Error slicer A is read only where (d[k-1], d[k]) = (1, 1) on an even bit, and
error slicer B only where (d[k-1], d[k]) = (0, 1) on an odd bit. Over each update period of two words the error
signs of each slicer are summed, and the signs of the two sums give sA and sB. dlev steps by sign(sA + sB) and h1
by sign(sA - sB), so dlev + h1 settles at the median of h0 + h1 and dlev - h1 at the median of h0 - h1. The first
384 updates step a whole code, and the last 256 an eighth of a code in an accumulator whose top bits drive the
pins. Adaptation starts from the codes in the registers.

An update is pipelined over four word clocks. The patterns of a word are counted in the clock after the word is
formed, and the period sums, the signs and step, and the accumulator update follow a word clock apart. The H1 and
DLEV registers, and with them the pins, take the new codes one clock later, five word clocks after the last word of
the period appears on data_word. done and adapt_fail are raised one word clock after the last code write. The end
check of an update completes before the next update, which is why the update period must be at least two words.

A period without any qualifying pattern steps h1 down by one code. With h1 above zero this happens only when h1
exceeds the main cursor plus the real h1: both phases then lock into a 1010 pattern that holds no (1, 1) or (0, 1)
pair on the bits that the error slicers read, and sign-sign LMS alone would never move. With h1 at zero the DFE
cannot hold that cycle, so such a period means that the lane delivers no qualifying pattern at all (a silent or
stuck input).

adapt_fail is raised, and adaptation stops, after 64 consecutive updates that each leave a code at an end of its
range and push it past that end. These updates are:

- h1 at 127 stepped up,
- dlev at 255 stepped up, or dlev at 0 stepped down,
- h1 at 0 in a period without any qualifying pattern.

Any other update clears the count. h1 at zero stepped down is not counted, because the unsigned h1 code cannot
cancel a negative h1. Zero is then the best code, and dlev goes on adapting. An h1 code resting at zero is therefore
a normal result on a lane whose h1 at the sampling instant lies near or below zero. A main cursor only a few percent
beyond dlev's range can leave dlev at 255 without the flag, because the error signs then push it outward in most
updates but not in 64 in a row (Design notes, End-of-range rule at h1 = 0).

### PRBS7 checker

The checker tests each received bit against b[k] = b[k-7] xor b[k-6] of the bits before it. After two consecutive
words without a failure (the first word after enable only fills the history, and an all-zero stream never counts)
it locks and runs its own reference generator from the received bits, so that each wrong bit counts once. The
bit errors of a word are registered in the clock that checks it and added to the count in the next, so they show in
ERRORS two word clocks after the word appears on data_word. The error count saturates at 65,535 and is cleared by
a control bit.

Six or more errors in one word (LOSS_ERRORS) drop the lock at the clock that counts them, and that word's errors
are counted. The words after it are checked as in hunting and are not counted. A hunting word is clean when its
bits and the seven bits before it obey the recurrence, and the second clean word in a row relocks the checker on
the next clock. On a clean stream the lock is therefore low for one word clock after a loss whose errors lie in bits
0 to 8 of the word, and for two when they reach bits 9 to 15. The checker runs only in mission, so it relocks after
every wake.

### Registers

Registers are 16 bits wide. Writes are taken on the rising edge of clk_word, and reads are combinational. A code
register may also be written by calibration or adaptation, which win over a register write in the same clock. Bits
that the table does not list read as zero and ignore writes. Every field resets to zero, so the sequencer starts
in power-up (state 0).

| Address | Register | Bits | Field | Access | Reset |
|---|---|---|---|---|---|
| 0x0 | CONTROL | 0 | idle (1 enters idle, 0 wakes) | read, write | 0 |
| 0x0 | CONTROL | 1 | restart (1 in mission or fail returns the sequencer to bias and clears every failure flag) | write, reads 0 | 0 |
| 0x0 | CONTROL | 2 | skip calibration | read, write | 0 |
| 0x0 | CONTROL | 3 | skip adaptation | read, write | 0 |
| 0x0 | CONTROL | 4 | clear the error count | write, reads 0 | 0 |
| 0x1 | STATUS | 3:0 | sequencer state (Sequencer) | read | 0 |
| 0x1 | STATUS | 4 | locked | read | 0 |
| 0x1 | STATUS | 5 | cal_fail | read | 0 |
| 0x1 | STATUS | 8:6 | index of the slicer that failed calibration | read | 0 |
| 0x1 | STATUS | 9 | cal_fail by time-out | read | 0 |
| 0x1 | STATUS | 10 | adapt_fail of h1 | read | 0 |
| 0x1 | STATUS | 11 | adapt_fail of dlev | read | 0 |
| 0x1 | STATUS | 12 | phase time-out | read | 0 |
| 0x2 | ERRORS | 15:0 | PRBS7 bit errors while locked, saturating at 65,535 | read | 0 |
| 0x3 | H1 | 6:0 | h1 code, unsigned | read, write | 0 |
| 0x4 | DLEV | 7:0 | dlev code, unsigned | read, write | 0 |
| 0x5 | OFFP_A | 6:0 | offset code of phase A, slicer P, two's complement | read, write | 0 |
| 0x6 | OFFN_A | 6:0 | offset code of phase A, slicer N | read, write | 0 |
| 0x7 | OFFP_B | 6:0 | offset code of phase B, slicer P | read, write | 0 |
| 0x8 | OFFN_B | 6:0 | offset code of phase B, slicer N | read, write | 0 |
| 0x9 | OFF_EA | 6:0 | offset code of error slicer A | read, write | 0 |
| 0xa | OFF_EB | 6:0 | offset code of error slicer B | read, write | 0 |
| 0xb | OVERRIDE | 0 | override enable | read, write | 0 |
| 0xb | OVERRIDE | 6:1 | values of cal, force_pick, pick, pd, en_clk and en_demux (bit 1 to bit 6) | read, write | 0 |

With OVERRIDE enabled the six control pins follow its bits instead of the sequencer. The sequencer keeps running, so
a calibration under an override that holds en_demux low ends in cal_fail by time-out.

### Verification

The logic bench (`signoff sim signoff/imaro.toml logic`) runs cocotb on Icarus around the word-level lane model
(model/wordlane.py). Its parameter set, verif/params_tt.json, was copied by verif/make_params.py from the parameter
set that the lane bench's model steps wrote at tt on schematic blocks, before the CTLE shelf and at the earlier
sampling phase, 237.5 ps ahead of the pulse peak: h0 156.2 mV and h1 108.5 mV, the h1 step 2.34 mV a code on the
data slicers and 2.30 mV on the error slicers, the dlev step 2.30 mV, thresholds of +0.29 and -0.27 mV at code zero
and 1.68 mV rms of front-end noise. It has not been written again at the lock point, where the lane bench's own
training (below) runs on the parameter set of its run. The model delivers each word one word after its bits are
sent, and the bench adds two words of demultiplexer latency. The bring-up cases judge h1 and dlev against the spans
over which the pattern-filtered error signs of both error slicers balance, between the 45% and 55% points of each
error slicer's input on the word-level lane with its noise and aggressors, with one error-slicer step of h1 and two
dlev steps either side. Where h1 is large these spans close on h1 and h0, and near the pulse peak, where h2 to h6 are
as large as h1, they widen over the gap at each pattern's median across which the codes dither. The PRBS7 cases
inject bit errors by flipping bits of the words that the bench hands to the testbench, so the errors reach rx_data
and the checker sees them on data_word as it sees the lane's own. They sample the locked output and ERRORS (held
addressed on reg_address) at every word clock and compare both with the checker's rules above. The results below
come from the logic bench's 18 cases in the whole run of the test command of 2026-12-21 (model, Icarus), and the
coldstart figures from the coldstart bench in the same run (schematic rx_term with the channel model, every corner).

| Case | What is checked | Result |
|---|---|---|
| bringup | reset to mission, every trimmed threshold within one step plus three noise sigmas of zero, h1 and dlev within their balanced spans, 2000 words without error | h1 code 47 (span 105.2 to 111.8 mV), dlev code 69 (span 152.9 to 159.5 mV), 0 errors |
| bringup_offsets | the same with slicer offsets from -55 to +40 mV, h-1 of 10 mV, h2 to h4 of 18, -8 and 5 mV, two aggressors and 1.5 mV of noise | h1 code 47 (span 107.0 to 115.8 mV), dlev code 69 (span 151.7 to 160.5 mV), 0 errors |
| cal_fail_high | slicer nb offset +250 mV: cal_fail with index 3, fail state, lane off, no adaptation | met |
| cal_fail_low | error slicer A offset -250 mV: cal_fail with index 4 | met |
| cal_timeout | en_demux held low by an override: cal_fail by time-out, index 0 | met |
| restart_after_timeout | adaptation with en_demux held low by an override ends in the fail state by phase time-out, then a restart without the override trains the lane as in bringup | met, h1 code 47, dlev code 69 |
| adapt_from_top | h1 from 127 and dlev from 255: same limits as bringup | h1 code 47, dlev code 70 |
| adapt_h1_zero | h1 of 0 mV at the sampling phase: the checks of bringup with the h1 code held at zero, and the code at zero for more than 64 updates in a row without adapt_fail | h1 code 0, dlev code 70, 192 word clocks at zero in a row, 0 errors |
| adapt_h1_negative | h1 of -3 mV: the same, with h1 within one step of zero | h1 code 0, dlev code 70, 504 word clocks at zero in a row, 0 errors |
| adapt_stalled_h1_zero | victim cursors at zero, calibration skipped and the data-slicer offset codes at 63, so no qualifying pattern reaches the error slicers at h1 = 0: adapt_fail of h1 alone after 64 updates, h1 and dlev at 0 | met, ready 294 word clocks after the lane enable |
| adapt_fail_dlev | h0 at 1.2 times dlev's full scale: adapt_fail of dlev with dlev at 255 | met |
| wake | idle with the lane off and codes kept at the pins, then wake | error-free 164 word clocks after wake, codes unchanged |
| prbs_clean | after bring-up and a clear, 10,000 error-free words: ERRORS 0 and the checker locked at every word clock | met |
| prbs_bit_errors | words with 1 to 5 bit errors (bits 0 and 15, the byte boundary, five in one byte or across both, four single-error words in a row, three five-error words in a row): each word's errors added once, two word clocks after it, lock held | met, 40 errors counted, latency 2 word clocks |
| prbs_loss | words with 6 errors in the low byte, the high byte and both, 16 errors, a loss word followed by one with an error and two loss words in a row: lock dropped two word clocks after each first loss word, its errors counted, the hunting words not, relock on the second clean word | met, 47 errors counted, lock low for 1, 2, 2, 2, 2 and 2 word clocks |
| prbs_errors_register | ERRORS read through the register block after three errors, unchanged by a second read, cleared by CONTROL bit 4 (which reads 0), still 0 after 100 word clocks, then counting afresh, with STATUS.locked set | met |
| prbs_saturation | 13,106 words of five errors give 65,530, the next five errors give 65,535, which holds under 65 more error words, and a clear empties it | met |
| reset_outputs | rx_logic alone, rx_data unknown during reset: every output known during reset and over 256 clocks after it | 0 unknown outputs |

| Figure | Value | Source |
|---|---|---|
| logic.failures (failed checks over all cases) | 0 | logic bench, model |
| logic.unknown_outputs | 0 | logic bench, Icarus |
| logic.wake_clocks | 164 (limit 256) | logic bench, model |
| logic.cpu_s | 107.3 | logic bench |
| time for the pad common mode to come within 5 mV of vcm from discharged coupling capacitors (us), tt / ss / ff | 729 / 830 / 625 | coldstart bench, schematic rx_term and channel model |
| power-up wait less that time (us), tt / ss / ff | 320 / 219 / 423 | coldstart bench |

The coldstart bench ramps vdd in 1 us with every driver at its pattern mean and every capacitor discharged. The
channel's lossless lines are replaced by their capacitance, half at each end, because their delay would hold
ngspice's step below 0.1 ns over the 2.5 ms run. The charging time constant is about 130 us, against which the lines
are short wires.

Every bring-up case records the codes at the lane pins every 8 word clocks from the lane's first enable until 64
word clocks after ready, in its results file (trace). The lane bench's training (verif/train.py, the train case)
keeps the same trace in its run folder under training/results.

![bring-up trace, tt](img/training_tt.png)

Bring-up of the logic on the model with the lane bench's parameter set at tt, at the lock point (train case, lane
bench, tt, whole run of the test command of 2026-12-21, model), drawn from the trace that the run recorded (`python3
doc/plots.py training RUN --corner tt`). It ends at the run's own codes (h1 25, dlev 137). After the 160 word clocks
of the bias wait, the first calibration pass trims slicers P and both error slicers, the second the N slicers.
Adaptation then steps whole codes for 384 updates and eighths of a code for 256. Phase B's traces lie on phase A's,
because the model takes phase B's thresholds from phase A's.

### Implementation

rx_logic is placed and routed by the stock OpenROAD flow on sky130hd (flow/config.mk, bench flow, `make flow`).
Synthesis reads the RTL with slang and gives ABC an 8000 ps target. The flow times a slow corner (ss_100C_1v60) and
a fast corner (ff_n40C_1v95) with a hold margin of 50 ps, a core utilisation of 40% and a placement density of 0.60.
Timing is repaired once the clock tree is built, after the SDC has been read again, so that the port delays count
from the mean clock arrival at the registers. The slacks are those of the flow's own timer on its final extraction
(OpenRCX). The cell count leaves out tap and fill cells, and the area is that of the counted cells.

flow/constraint.sdc sets clk_word at 8 ns, derates of 0.95 early and 1.05 late, a buf_2 driver on every input and
10 fF on every output, with these port delays:

| Ports | Delay from clk_word | Reason |
|---|---|---|
| rx_data, rx_err | 2.0 ns after the rising and after the falling edge | the demultiplexers change them on the rising edge of ck250 |
| rst_n, reg_write, reg_address, reg_wdata | 0 to 2.4 ns after the rising edge | 30% of the period for the register host |
| every output | 0 to 2.4 ns before the rising edge | 30% of the period for the blocks that they feed |

| Figure (flow bench, whole run of the test command of 2026-12-21) | Value | Row, limit |
|---|---|---|
| detailed-route violations | 0 | flow_routed, at most 0 |
| setup / hold slack, slow corner, 5% derate (ns) | +0.154 / +0.261 | setup_slack_slow, hold_slack_slow, at least 0 |
| setup / hold slack, fast corner, 5% derate (ns) | +1.404 / +0.151 | setup_slack_fast, hold_slack_fast, at least 0 |
| cells, without tap and fill cells | 2,886 | |
| cell area (um2) | 29,130 | |
| die (um) | 255.61 x 255.61 (65,336 um2), from the run's final DEF | |
| CPU seconds / wall seconds on 4 cores | 1706.0 / 844 | |

The worst path at the slow corner is the combinational register read from reg_address through the read
multiplexer to reg_rdata (reg_address[1] to reg_rdata[3], +0.154 ns, in the run's finish report). It has only the
3.2 ns that the two 30% port budgets leave, less the derate. A host that needs more of the period must have
reg_rdata registered. On the RTL before the adaptation, the PRBS7 checker and the offset calibration were
pipelined, a flow bench run gave -10.95 ns of setup slack at the slow corner with 102 failing endpoints (design
notes, OpenROAD flow).

![rx_logic routed](img/rx_logic_routed.png)

The routed rx_logic (li1 and met1 to met5), drawn by flow/picture.py from the flow's own GDS of an earlier whole run
of the test command, on the RTL before the present end rule of adaptation (`python3 flow/picture.py
RUN/flow/tt/results/sky130hd/rx_logic/base/6_final.gds`, with $PYTHON_EXE). It has not been drawn again from the run
of 2026-12-21, whose flow placed 2,886 cells against 2,834 then.

## Idle and wake

In idle the sequencer asserts pd and takes en_clk and en_demux low. rx_ctle, rx_gain, the slicer tails and every DAC
are then off, both clk_buf are gated with the slicer clocks parked low, and ck500 and ck250 stop. pd holds the DAC
enables of all six slicers low through devices of their own, so no enable depends on leakage. Only the master bias
in rx_bias (its reference branch, replica loop and the loop's divider, about 50 uA), the vcm divider of rx_term and
clk_div with its own ck0 buffer keep running, so the logic keeps its word clock. The codes stay in the logic's
registers and do not change at the lane pins. On wake the sequencer releases pd, enables both clocks and waits 160
word clocks (1280 ns) in its wake state for the bias before it returns to mission, where the PRBS7 checker relocks.
The bias must settle within those 1280 ns, inside the specification's 2048 ns.

The idle bench (`signoff sim signoff/imaro.toml idle --corner CORNER`, benches/idle.py) runs three decks with
dfe_phase as its merged extraction and every other block as its schematic. The power of the settled idle is read from
rx_lane.spice cut into two parts, each instance on a 0 V supply source of its own. The clocked part (both clk_buf and
clk_div) runs 80 ns on pulse clocks at the lane's pins with en_clk and en_demux low and 100 fF on clk_word, and its
power is the mean over the last four word clocks, which must lie within 0.5% of the mean over the four before them.
The static part holds every other block, which is static once the slicer and demultiplexer clocks stop. Its power is
its operating point with pd asserted, the four stopped clocks held at the rails that the clocked deck finds, fixed
codes and the pads quiet behind the coupling capacitors. In idle these blocks hold no node that a clock refreshes, so
their operating point is the state that a long idle leaks to. A voltage source holds the SR latch of each of the six
slicers on its rails, and the bench fails if one draws more than 1 uA, a twentieth of the latches' keeper drive, so
each held state is one that its latch keeps by itself. The power of the clock, iref and holding sources is not
counted. The idle_power bench runs the two power decks alone (`python3 benches/idle.py --part power`) for the row
idle_power_hot at ff, 105 C, the leakiest corner, which the three corners leave out.

| Idle power (uW; tt, ss, ff: idle bench as it stands, signoff sim at each corner; ff, 105 C: idle_power bench, whole run of the test command of 2026-12-21) | tt | ss | ff | ff, 105 C |
|---|---|---|---|---|
| rx_term (vcm divider) | 35.9 | 28.2 | 46.5 | 46.5 |
| rx_bias | 89.2 | 75.9 | 106.1 | 105.9 |
| clk_div | 154.8 | 140.1 | 165.8 | 180.3 |
| clk_buf A / B | 8.75 / 8.76 | 8.06 / 8.06 | 9.65 / 9.66 | 19.02 / 18.99 |
| dfe_phase A / B | 0.031 / 0.030 | 0.169 / 0.162 | 0.014 / 0.014 | 7.537 / 7.294 |
| err_slicer A / B | 0.021 / 0.022 | 0.093 / 0.104 | 0.014 / 0.014 | 2.975 / 3.340 |
| rx_ctle / rx_gain | 0.000 / 0.008 | 0.002 / 0.064 | 0.000 / 0.002 | 0.004 / 4.564 |
| the four demux_1to4, greatest | 0.006 | 0.044 | 0.001 | 1.706 |
| analog lane in all (mW), rows idle_power and idle_power_hot, at most 1 mW | 0.298 | 0.261 | 0.338 | 0.403 |
| ib_dac in the settled idle (V) | 0.90 | 0.27 | 0.94 | 1.60 |
| highest DAC enable of the four slicer cells in the settled idle (uV) | 0.33 | 3.5 | 0.05 | 135 |
| largest latch holding current (nA) | 0.44 | 3.15 | 0.09 | 170.20 |

In the whole run of 2026-12-21 the idle bench stopped at tt. Its wake deck then ran 128 ns after each wake, and one
line was still 3.37e-7 off its final value over the last 20 ns against the bench's limit of 3.29e-7 (half the
line's band), so idle_power, wake_settle and wake_within_sequencer_wait had no value at tt in that run. The wake
runs are now 200 ns, and the tt, ss and ff columns above and the settling below come from `signoff sim
signoff/imaro.toml idle --corner CORNER` on the bench as it stands (design notes, Wake runs of 128 ns unsettled at
tt). The power decks do not depend on the wake span, and at ss and ff they gave the same figures as in the whole
run.

pd now holds every DAC enable low in the settled idle, also at ss, 105 C, where leakage held all four at 1.71 V before
the pd devices with ib_dac at 0.27 V. The four slicer cells there draw 0.53 uW in all, against 6.4 uW with the
enables high. At ff, 105 C the slicers, rx_gain and the demultiplexers leak 32.5 uW in all, and clk_buf and clk_div
draw 218 uW. rx_bias keeps its reference branch, its replica loop and the loop's divider, and every cut branch reads
under 0.2 uW at ss and at ff, -40 C.

The wake deck holds rx_bias, rx_term, rx_ctle, rx_gain, both clk_buf, both dfe_phase and both err_slicer as rx_lane
connects them, with the pads held quiet through the 50 ohm driver. It starts from the operating point with pd
asserted (long idle), wakes at 10 ns, runs 200 ns, idles 200 ns (short idle) and wakes again for 200 ns. The clock
pins stop through the short idle, because in this deck they reach only clk_buf, whose enable flops hold the slicer
clocks low. Each line is judged on the current that it sets in the cells' own devices, or on the threshold that it
gives, averaged over four clock periods, and counts as settled at the end of the first average after the last one
outside its band. The error and data thresholds must come within half a step, and the bands of the currents are
derived from the same half step (design notes, Idle and wake).

| Settling after long / short idle (idle bench as it stands, signoff sim at each corner, ns) | tt | ss | ff |
|---|---|---|---|
| ib_dac unit current | 56 / 56 | 80 / 80 | 44 / 44 |
| slicer tail line tb | 48 / 40 | 48 / 52 | 36 / 28 |
| CTLE tails | 20 / 20 | 24 / 24 | 12 / 12 |
| gain-stage tails | 20 / 20 | 20 / 20 | 16 / 16 |
| error threshold (error slicer A) | 60 / 60 | 80 / 80 | 48 / 44 |
| data threshold (slicer P of dfe_phase A, extracted) | 48 / 48 | 44 / 60 | 40 / 36 |
| error threshold overshoot (steps) | 70.7 / 12.0 | 1.2 / 10.1 | 64.5 / 14.3 |
| settle_ns, slowest line (row wake_settle, at most 2048 ns) | 60 | 80 | 48 |
| wake_margin_ns, 1280 ns less settle_ns (row wake_within_sequencer_wait, at least 0) | 1220 | 1200 | 1232 |
| CPU seconds, power decks / wake deck | 13 / 753 | 14 / 611 | 19 / 1,387 |

The slowest line is the ib_dac unit current and the error threshold after both idles at ss (80 ns), the error
threshold at tt (60 ns) and the error threshold after the long idle at ff (48 ns). The long idle starts from the operating point, because the held lines
drift by leakage far beyond a transient's reach. At ff ib_dac has then drifted up to 0.94 V, so the DAC unit current
first overshoots to 5.7 times its final value and the error threshold passes its final value by 64.5 steps before it
settles. At ss, 105 C ib_dac sits at 0.27 V and the threshold passes its final value by about one step. After the
short idle it passes by 10 to 14 steps. The static power of a long idle is the settled idle above. The logic bench's
wake case gives the time from idle exit to error-free data on the model (164 word clocks, Verification).

## Specification rows

The table holds every row of signoff/imaro.limits.toml, the specification's limits, and every row that
signoff/imaro.toml adds for the plan's design targets and the checks of its own benches. The figures come from the
whole run of the test command of 2026-12-21 on this tree (a clean clone, every bench at tt, ss and ff, 50.9 minutes
on eight cores, 323.5 CPU minutes). The From column names what the bench simulated, as its cells.spice in that run
shows: dfe_phase is its merged extraction wherever a bench contains it, and the other cells are schematic
transistors. A blank cell is a corner that the row does not take. A row run at several temperatures gives each, and
the two offset rows give the worst of their 30 mismatch samples at tt. The Status column is signoff's own verdict.
In that run `signoff run signoff/imaro.toml` ended SIGNOFF FAIL, with 55 of the 61 items of its spec check
passed and all five planted faults caught, and `signoff run signoff/dfe_phase.toml` ended SIGNOFF PASS. Three rows
are missed and stand in signoff/pending with their reasons (dac_linearity_steps, threshold_memory_steps and
decision_delay_target_ps). Three rows had no value in the whole run, because the idle bench stopped at tt on a wake run
of 128 ns (idle_power, wake_settle and wake_within_sequencer_wait, Idle and wake). Their cells, marked idle run,
come from `signoff sim signoff/imaro.toml idle --corner CORNER` on the bench as it stands, with wake runs of
200 ns, where all three are met at every corner. signoff adds "on the schematic" to the status of
every row whose bench simulates the cell netlists that signoff/imaro.toml configures. dfe_phase among them is its
merged extraction, as the From column says.

| Row | Limit | tt | ss | ff | From | Status |
|---|---|---|---|---|---|---|
| channel_loss | at least 14 dB | 14.27 | 14.27 | 14.27 | channel model | met |
| channel_fext_near | at least -36 dB | -35.31 | -35.31 | -35.31 | channel model | met |
| channel_fext_far | at least -36 dB | -35.71 | -35.71 | -35.71 | channel model | met |
| channel_pulse_vs_s21 | at most 5% | 0.4113 | 0.4113 | 0.4113 | channel model | met |
| prbs_typical | at most 0 bits at tt | 0 |  |  | transistors, dfe_phase extracted | met on the schematic |
| prbs_every_corner | at most 0 bits | 0 | 0 | 0 | transistors, dfe_phase extracted | met on the schematic |
| prbs_bits_compared | at least 254 bits | 254 | 254 | 254 | transistors, dfe_phase extracted | met on the schematic |
| energy_per_bit | at most 28 pJ at tt | 11.37 |  |  | transistors, dfe_phase extracted | met on the schematic |
| model_agreement | at most 20% at tt | 1.187 |  |  | model against transistors, dfe_phase extracted | met on the schematic |
| prbs_2g5 | at most 0 bits at tt, stretch | 0 |  |  | transistors at 2.5 Gb/s, dfe_phase extracted | met on the schematic (stretch) |
| eye_height | at least 60 mV at ss |  | 382.6 |  | model | met on the schematic |
| eye_width | at least 0.35 UI at ss |  | 0.7344 |  | model | met on the schematic |
| aggressor_cost | at most 30% at ss |  | 21.84 |  | model | met on the schematic |
| eye_height_every_corner | at least 60 mV, stretch | 398.2 | 382.6 | 378.7 | model | met on the schematic (stretch) |
| frontend_compression | at most 1 dB at ss |  | 0.8664 / 0.6473 at -40 / 105 C |  | schematic, dfe_phase extracted on the bus | met on the schematic |
| offset_after_trim | at most 10 mV | 9.625, worst of 30 samples |  |  | dfe_phase extracted | met on the schematic |
| offset_before_trim | reported (mV), stretch | 71.62, worst of 30 samples |  |  | dfe_phase extracted | measured on the schematic (stretch) |
| trim_range | at least 50 mV | 135 | 131.4 | 142 | dfe_phase extracted | met on the schematic |
| h1_range | at least 100 mV | 274.7 | 267 | 288.7 | dfe_phase extracted | met on the schematic |
| decision_delay | at most 700 ps at ss |  | 531.5 / 544.1 at -40 / 105 C |  | dfe_phase extracted, err_slicer schematic | met on the schematic |
| idle_power | at most 1 mW | 0.2975 (idle run) | 0.2610 (idle run) | 0.3378 (idle run) | transistors, dfe_phase extracted | not measured in the whole run; met in the idle runs |
| wake_settle | at most 2,048 ns | 60 (idle run) | 80 (idle run) | 48 (idle run) | transistors, dfe_phase extracted | not measured in the whole run; met in the idle runs |
| wake_within_sequencer_wait | at least 0 ns | 1,220 (idle run) | 1,200 (idle run) | 1,232 (idle run) | transistors, dfe_phase extracted | not measured in the whole run; met in the idle runs |
| logic_bench | at most 0 checks at tt | 0 |  |  | logic bench on the model | met |
| logic_reset | at most 0 outputs at tt | 0 |  |  | rx_logic alone on Icarus | met |
| wake_error_free | at most 256 clocks at tt | 164 |  |  | logic bench on the model | met |
| flow_routed | at most 0 violations at tt | 0 |  |  | OpenROAD flow | met |
| setup_slack_slow | at least 0 ns at tt | 0.1544 |  |  | OpenROAD flow, ss_100C_1v60 | met |
| hold_slack_slow | at least 0 ns at tt | 0.2607 |  |  | OpenROAD flow, ss_100C_1v60 | met |
| setup_slack_fast | at least 0 ns at tt | 1.404 |  |  | OpenROAD flow, ff_n40C_1v95 | met |
| hold_slack_fast | at least 0 ns at tt | 0.1507 |  |  | OpenROAD flow, ff_n40C_1v95 | met |
| dac_linearity_steps | at most 0.5 steps | 4.998 | 2.986 | 10.29 | dfe_phase extracted, err_slicer schematic | missed on the schematic |
| threshold_memory_steps | at most 0.5 steps | 0.176 | 0.543 | 0.2231 | dfe_phase extracted, err_slicer schematic | missed on the schematic |
| decision_delay_target_ps | at most 400 ps at ss |  | 467.7 / 490.8 at -40 / 105 C |  | dfe_phase extracted, err_slicer schematic | missed on the schematic |
| latch_double_low_cycles | at most 0 cycles | 0 | 0 | 0 | dfe_phase extracted, err_slicer schematic | met on the schematic |
| parked_host_baseline | at most 1% | 0.1368 | 0.2191 | 0.0809 | schematic rx_term, channel model | met on the schematic |
| error_slicer_polarity | at most 0 bits | 0 | 0 | 0 | transistors, dfe_phase extracted | met on the schematic |
| coldstart_wait_margin | at least 0 ns | 319,621 | 218,658 | 423,295 | schematic rx_term, channel model | met on the schematic |
| demux_word_order | at most 0 bits | 0 | 0 | 0 | schematic, ideal decision latches | met on the schematic |
| demux_capture_setup | at least 200 ps | 456.6 | 453.8 | 461.1 | schematic, ideal decision latches | met on the schematic |
| demux_capture_hold | at least 50 ps | 92.04 | 91.57 | 90.67 | schematic, ideal decision latches | met on the schematic |
| demux_first_setup | at least 50 ps | 166.7 | 220.4 | 130.1 | schematic, ideal decision latches | met on the schematic |
| demux_first_hold | at least 50 ps | 274.4 | 184.9 | 322.1 | schematic, ideal decision latches | met on the schematic |
| demux_second_setup | at least 50 ps | 122.7 | 154.3 | 97.9 | schematic, ideal decision latches | met on the schematic |
| demux_second_hold | at least 50 ps | 325.9 | 262.5 | 364.2 | schematic, ideal decision latches | met on the schematic |
| demux_align_setup | at least 50 ps | 1,811 | 1,738 | 1,861 | schematic, ideal decision latches | met on the schematic |
| demux_align_hold | at least 50 ps | 126.7 | 179.6 | 92.56 | schematic, ideal decision latches | met on the schematic |
| demux_older_setup | at least 50 ps | 1,058 | 1,056 | 1,060 | schematic, ideal decision latches | met on the schematic |
| demux_older_hold | at least 50 ps | 825.4 | 777.1 | 859.4 | schematic, ideal decision latches | met on the schematic |
| demux_output_setup | at least 50 ps | 1,015 | 1,017 | 1,017 | schematic, ideal decision latches | met on the schematic |
| demux_output_hold | at least 50 ps | 94.2 | 148.3 | 58.93 | schematic, ideal decision latches | met on the schematic |
| frontend_cm_phase_margin | at least 60 deg | 79.94 / 82.64 / 85.04 at -40 / 27 / 105 C | 85.36 / 85.97 / 87.07 at -40 / 27 / 105 C | 76.9 / 80.87 / 84.63 at -40 / 27 / 105 C | schematic, dfe_phase extracted on the bus | met on the schematic |
| frontend_saturation_margin | at least 100 mV at ss |  | 124.7 / 141.2 at -40 / 105 C |  | schematic, dfe_phase extracted on the bus | met on the schematic |
| idle_power_hot | at most 1 mW at ff |  |  | 0.4033 at 105 C | transistors, dfe_phase extracted | met on the schematic |
| frontend_power_down | at most 150 uA | 69.68 / 69.48 / 69.46 at -40 / 27 / 105 C | 61.03 / 61.01 / 60.87 at -40 / 27 / 105 C | 80.74 / 80.53 / 83.09 at -40 / 27 / 105 C | schematic, dfe_phase extracted on the bus | met on the schematic |
| r1_pattern_errors | at most 0 bits | 0 | 0 | 0 | dfe_phase extracted, err_slicer schematic | met on the schematic |
| hold_case_errors | at most 0 bits at ff |  |  | 0 | dfe_phase extracted, err_slicer schematic | met on the schematic |
| capture_errors | at most 0 bits | 0 | 0 | 0 | dfe_phase extracted, err_slicer schematic | met on the schematic |
| capture_setup | at least 200 ps at ss |  | 652.9 / 643.2 at -40 / 105 C |  | dfe_phase extracted, err_slicer schematic | met on the schematic |
| capture_hold | at least 50 ps at ff |  |  | 74.13 | dfe_phase extracted, err_slicer schematic | met on the schematic |
| retiming_latch_setup | at least 100 ps at ss |  | 119.6 / 138.6 at -40 / 105 C |  | dfe_phase extracted, err_slicer schematic | met on the schematic |
| error_capture_errors | at most 0 bits | 0 | 0 | 0 | dfe_phase extracted, err_slicer schematic | met on the schematic |
| error_capture_setup | at least 200 ps at ss |  | 668.3 / 653.2 at -40 / 105 C |  | dfe_phase extracted, err_slicer schematic | met on the schematic |
| error_capture_hold | at least 50 ps at ff |  |  | 99.38 | dfe_phase extracted, err_slicer schematic | met on the schematic |
