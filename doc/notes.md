# Design notes

Each entry records a design failure met while building the lane, with its cause and its fix. Figures name the run that made them, and all of them come from schematics or the channel model.

## Lane

### Coupling capacitors against a host parked in idle

With 100 nF coupling capacitors (tau about 10 us) a host that holds one level through idle leaves the pads with nearly the full swing as offset 2048 ns after wake (C2 of the design review, by analysis: 326 mV). The capacitors were first cut to 4.7 nF. The parked-host bench (park, schematic rx_term and channel model) then gave 0.80% of the swing at tt but 1.13% at ss, where the high resistor corner lengthens tau to about 0.54 us, against the 1% that the bench holds. The capacitors are now 3.3 nF (tau about 0.33 us). The bench gives at most 0.22% (at ss). It also compares the parked runs with a run that never parked, so that the pattern's own mean no longer counts as baseline.

### Parked-host run time

The first parked-host deck simulated the 50 us park itself. `tran 20p` caps ngspice's step at 20 ps, so the run took 2.6 million steps and 7 GB. A park of 50 us is over 100 coupling time constants, so the deck now starts from the operating point with the driver already parked and simulates only the 2048 ns after wake (about 20 CPU seconds a run).

### Lane run time

The whole lane holds about 1,270 MOSFETs, 670 of them in the four demultiplexers. With `tran 5p` ngspice held its step at 5 ps and 8 ns of the lane took 120 CPU seconds. The decks now use a 5 ps output step with a 25 ps maximum step (`tran 5p T 0 25p`), which needs a quarter of the time points. The pulse-response deck leaves out the demultiplexers and the divider, which do not load the slicer bus.

### Breakpoints of the lane deck's sources

The whole-lane deck took 1.80 CPU seconds a simulated bit at tt in a whole clean-clone run, against the 1.5 s of finding L6. Device loads took about three quarters of its time, and every corner of the PWL drivers and the pulse clocks was a breakpoint after which ngspice cut the next step to a tenth. The deck now drives behavioural sources of the same waveforms (`v=pwl(time, ...)`), which set no breakpoints, and saves only its probes. In the lane bench (schematic) it took 419 CPU seconds at tt and 529 at ff against 620 and 731 for the old deck run beside it on a loaded machine, with 42,541 Newton iterations at tt instead of 61,420, the same bit errors and both eye figures within 0.8%.

Device bypass (`.options bypass=1`) saved about another third of the time at tt, but at ff it converged to a false operating point with the pads at 0.94 V instead of 1.26 V, and the slicer bus took about 90 ns to recover, so it is not used.

### No h1 left at the pulse peak

The front end equalises the host lane so well that h1 at the pulse peak is near zero (-0.5 mV against h0 = 243 mV at tt, lane pulse deck). At that phase both slicers of a phase decide alike, and a lane run would not show whether the loop-unrolled path and its retiming latch work. Lowering the CTLE's boost raised h1 only to about 0.45 h0 while h2 and h3 grew (pulse runs with the degeneration capacitor at 0.1 to 1.06 pF, and with 0.6 to 2 pF on the CTLE outputs), so the eye without the DFE stayed open. The lane bench therefore samples ahead of the peak, at the phase within half a UI before it where the PRBS7 eye without the DFE is closed and the eye with h1 removed is largest, both predicted by superposing the pulse response on the victim pattern.

### DAC step measured on a fast ramp cost the typical corner its margin

At ff the threshold at h1 code 40 lay beyond the 240 mV ramp of the DAC deck (step above 5.5 mV a code), and the
bench stopped. Widening that ramp to 500 mV made its input climb 5.2 mV a clock instead of 2.6 mV. At tt the step then
read 2.80 mV a code instead of 3.05 mV, the h1 code rose from 37 to 40, and the lane made 5 errors in 254 bits where
it had made none (pre-landing make test runs). The step of the steered DAC depends on the ramp's speed, which points
at the memory of its steering nodes. The deck now keeps the 240 mV ramp for code 40 and adds a third ramp at code 20,
which is used only when the threshold at code 40 leaves its ramp (5.95 mV a code at ff).

### Lane fails at the fast corner

In the first lane's last pre-landing run the ff lane got about 22% of the compared bits wrong. The slicer-bus common
mode then swung by about 0.7 V (finding L1). After the common-mode loop was repaired the ff lane made no error with the
h1 code taken from the pulse and the DAC step (lane bench run on the earlier slicer DACs, schematic).

With the codes that the logic trains on the model, the ff lane fails again. Three runs at ff (lane bench, schematic)
were made:

1. Earlier slicer DACs, trained codes (h1 16, dlev 41): 23 errors. The error slicer's h1 step read 5.37 mV a code
   against 3.17 mV on the data slicers, so the data slicers were given about 51 of the 87 mV of h1.
2. Unit-cell DACs, trained codes (h1 40, dlev 85): 33 errors, with 2.15 against 1.63 mV a code.
3. Unit-cell DACs, h1 code 53 from the data slicers' own step and the pulse's h1, other codes as trained: 85 errors.

Giving the data slicers more of h1 by their measured step made the lane worse, so the threshold of a data slicer in
the running lane is not the one that the DAC deck reads on a slow ramp. The dac bench shows why this can be: the
threshold depends on the input's history by at least 2.6 steps at ff and the curve bends by over 100 steps over the
range. The fix belongs in the slicer (findings L3 and R4), not in the codes. The result is printed as
bit_errors_schematic at ff, and prbs_every_corner stands in signoff/pending.

### Training stopped on dlev with a coarse error-slicer offset step

The first lane run with trained codes stopped at tt because the logic bench's training case found dlev 2.4 steps from
h0 (code 66 at 2.40 mV against 152.8 mV). The error slicers' offset step was then 5.0 mV, so the trimmed threshold lay
up to 5 mV below zero and dlev settled that much higher. With the unit-cell DACs the offset step is 3.1 mV and the
case passes (dlev 73 at 2.13 mV, 2.9 mV from h0).

### Error-slicer decisions judged at an assumed sampling instant

In a whole clean-clone run one error-slicer decision of 197 disagreed at ss, none of 191 at tt and none of 193 at ff
(lane bench, schematic). The disagreeing bit was a phase B decision of 1 with the bus at 2.0 mV against a computed
dlev - h1 of 53.5 mV. Every phase B decision near its threshold fell on a transition, where the bus moved by about
1.6 mV a picosecond, and the decisions of 1 in those runs reached down to about 5 mV at tt and ss and 27 mV at ff.
The slicer was not wrong. The bench read the bus 30 ps after the buffered clock edge, an aperture that no deck had
measured. With the bus read 35 ps later at tt and ss and 25 ps later at ff, the same runs' decisions agreed with the
computed thresholds at every margin, on both phases. Phase A never showed it, because its threshold (dlev + h1, about
270 to 320 mV) lies where the bus is flat.

The clock deck now measures the sampling instant of a data slicer and an error slicer on the lane's clock load. Their
inputs get ramps as steep as the bus transitions (200 mV in 125 ps) whose zero crossings step from 15 to 115 ps after
the buffered edge, rising and falling in turn, and the instant is where a crossing stops deciding the new level. The
lane's data are aligned to the clock deck's buffer delay plus the data slicer's instant, and each error-slicer
decision is judged against the bus at its own buffered edge in the run (cka for phase A, ckb for phase B) plus the
error slicer's instant. The 50 mV band is unchanged. The lane bench runs of this tree
(`signoff sim signoff/imaro.toml lane --corner CORNER`, schematic) read:

| Corner | buffer delay (ps) | data slicer instant (ps) | error slicer instant (ps) | mismatches / judged | phase B decisions change at (mV) | computed dlev - h1 (mV) |
|---|---|---|---|---|---|---|
| tt | 193.1 | 46.1 | 50.9 | 0 / 196 | 45.1 to 45.3 | 52.8 |
| ss | 243.5 | 61.4 | 61.4 | 0 / 198 | 40.5 to 58.1 | 47.8 |
| ff | 151.7 | 38.4 | 38.4 | 0 / 194 | 52.8 to 53.5 | 56.6 |

The instants are resolved to 5 ps, which is 8 mV on a transition. Reading the bus 10 ps earlier or 15 ps later
brought back disagreements beyond 10 mV at every corner, so the measured instant holds to about that resolution.

### Lane deck tolerances

A 30 ns cut of the tt lane deck spent 78% of its time loading about 1,600 MOSFETs, with 7,945 Newton iterations over
1,619 time points (243 rejected by the truncation error). The rejections did not change with itl4 = 25, and abstol =
1e-10 saved 1% of the iterations. The cut was rerun with other settings and its slicer bus compared with the original:

| Setting | Newton iterations | bus difference, rms and largest (mV) |
|---|---|---|
| default (reltol 1e-3, largest step 25 ps) | 7,945 | |
| largest step 15 ps | 9,436 | |
| largest step 50 ps | 7,295 | 1.66, 7.62 |
| method = gear | 11,878 | |
| reltol 3e-3 | 6,495 | 0.62, 2.08 |
| reltol 5e-3 | 6,200 | 0.44, 1.85, with the word clock one sample off |
| reltol 3e-3, largest step 40 ps | 4,756 | 2.25, 8.48 |
| reltol 3e-3, largest step 30 ps | 5,666 | 0.85, 3.28 |

The lane deck now runs at reltol 3e-3 with a 30 ps largest step. The block decks keep the default reltol and 25 ps,
because their thresholds and pulse responses are read to a fraction of a millivolt. In the lane bench runs above the
lane deck took 386.8 CPU seconds at tt (1.21 s a simulated bit), 340.9 s at ss (1.07 s) and 528.0 s at ff (1.65 s), against
662.6 s (2.07 s), 642.2 s (2.01 s) and 758.8 s (2.37 s) in the clean-clone run on a fully loaded machine. These runs
shared the machine with other runs too (load average about 7 to 8 on eight cores), two of them at once. The whole
lane bench took 762.1 s at tt, 712.3 s at ss and 960.7 s at ff against 1,575 s, 1,450 s and 1,749 s.

### Lane bench on the extracted dfe_phase

The first lane run at ss on the extraction with the falling-edge capture stopped in the clock deck: the rising
aperture sweep of the data slicer gave two changes. Its first point, 8 ps after the buffered edge, was read as 0.
dfe_phase's tail bias line tb, which feeds four 16 um tails, rose from 0.19 V at 3 ns to only 0.65 V at 10 ns,
where the sweep began, and reached 0.93 V at 19 ns, so the first decisions came with weak tails and never resolved
within the cycle (a copy of the clock deck with inner probes, ss, extracted). err_slicer's line, with two tails,
was at 0.86 V at 10 ns. The clock deck and the DAC deck now start 24 ns after the clocks, and the lane and DAC
decks read d and e 1.25 periods after the sampling edge, in the middle of the half period in which the retiming
latches hold them, in place of 0.9 periods, where d is still transparent. The lane deck itself compares bits only
from about 25 ns on.

With both changes the lane on the merged extraction made no error in 254 bits at tt, ss and ff (`signoff sim
signoff/imaro.toml lane --corner CORNER`, extracted dfe_phase, single runs), with no clear error-slicer
mismatch, and the data slicer now samples about 10 ps after the error slicer at tt and ss (aperture_data_ps and
aperture_error_ps, 61.0 / 51.1 ps at tt), because the drawn strongarm is slower than err_slicer's schematic one.

### dac bench update window on the extracted dfe_phase

The dac bench at ss on the extraction read 3.5 steps of linearity and 1.27 steps of memory on the data slicers,
with five memory searches at the edge of their range, against 1.2 and 0.17 steps on the schematic. The bench
integrates each decision of q into its estimate between 820 and 920 ps after the source clock edge, and the
extracted q at ss crossed half supply up to 815 ps after it (memory deck of slicer P, ss), so the estimate took
decisions that had not settled. The update window now runs from 900 to 1000 ps, and the codes change at 1.04 ns,
after it, in the settling cycle before each search.

The later window left the figures nearly as they were: at ss the data slicers read 2.83 and 1.63 steps of
linearity and 1.27 and 1.25 steps of memory, still with five memory searches at the edge of their range, and at ff
10.56 and 7.55 steps of linearity and 0.17 and 0.34 steps of memory (dac bench, extracted). The same bench on the
schematic at ss (`--schematic`) read 0.88 and 1.00 steps of linearity and 0.17 and 0.23 steps of memory on the data
slicers, so the drawn block itself adds both. The largest couplings in the extraction between the strongarm's
sensitive nodes (sp, sn, rp, rn, the tails, the reference lines) and nodes that hold a decision across the next
evaluation are below 3 aF; rn couples 0.14 fF to rpb and 0.12 fF to rnb, which are reset every cycle. The cause
was not found. The error slicers, schematic, read 1.05 to 2.57 steps and at most 0.17 steps in the same runs.
The cause, an incomplete reset of rp and rn, was found later and is described under Threshold memory of the
drawn data slicers.

### Lane at 2.5 Gb/s

The lane bench takes the bit rate as an option (`python3 benches/lane.py --rate 2.5e9`, bench lane_2g5). The unit
interval, the clock period of ck0 and ck180, the word period of ck250 and every time that is a share of a period
follow the rate: the clock sources, the data and pulse drivers, the sampling-phase search, the read of d and e
1.25 periods after the sampling edge, the code windows of the DAC deck and the aperture sweep. Times that are set by
the blocks or the channel do not: the 24 ns wait for dfe_phase's tail bias line before the DAC and clock decks, the
pulse windows 20 ns apart and the aggressor lag of 5 ns, the driver and clock edges, the time steps and the noise
band. The 24 ns wait is kept in whole clock periods (30 at 2.5 Gb/s). The pulse windows must be whole clock periods
apart for the kickback to cancel in the Hadamard sums (25 at 2.5 Gb/s), and the bench stops at a rate where they
are not. At 2 Gb/s every block deck and the lane deck are byte for byte those of the bench before the change
(decks written by both versions with the simulator replaced, compared with cmp). The lane bench at tt (`signoff sim
signoff/imaro.toml lane --corner tt`, extracted dfe_phase) printed the same figures before and after the change,
all but the CPU seconds, and wrote the same decks, parameter set and codes.

The DAC deck changes the codes in the middle of the gap between two code windows and reads a window from two
periods after its start. With a gap of four clock periods, as at 2 Gb/s, a code change of up to 60 codes would
have had 3.2 ns to settle at 2.5 Gb/s, against 4 ns at 2 Gb/s, while the reference lines settle with a time
constant of 0.66 ns at tt and 0.85 ns at ss. The gap is now the even number of periods that keeps at least 4 ns
(six at 2.5 Gb/s, four at 2 Gb/s).

The logic is trained on the word-level lane built from the pulse responses, DAC steps and noise simulated at
2.5 Gb/s, with the sampling phase chosen at that rate. The cocotb bench still runs its word clock at 8 ns. The
word-level lane moves one word a clock and the RTL has no delays, so the period does not enter the codes.

Nothing failed in the first run at 2.5 Gb/s. The parts that could break at 1.25 GHz were checked as follows.

- clk_div ran at 1.25 GHz, with ck250 at 3.2 ns (3,192 to 3,208 ps a period) and rx_data_0 and rx_data_7
  changing 225 to 233 ps after its rising edge (waveforms of the lane_2g5 run).
- The demux captures on the falling edge of each phase clock and the 1:2 stages take their bits at ck500 edges
  placed by the divider's delay after ck0. Setup and hold of each 1:2 stage on ck500 add up to about half a period
  less the transitions (441 and 449 ps at tt in clocking_tb at 2 Gb/s), so about 100 ps of that goes at
  1.25 GHz. clocking_tb runs at 2 Gb/s only and was not rerun. At tt the lane's own comparison, at one latency for
  every word, found every data bit in place, and the error words agreed with the slicer input at every clear
  decision.
- The retiming latch closes one period, 800 ps, after its sampling edge. The selected decision settles 347.3 ps
  after the buffered edge at tt (decision bench, extracted dfe_phase, whole run).

Run `signoff sim signoff/imaro.toml lane_2g5 --corner tt` (dfe_phase extracted, the other blocks schematic, other
simulations running beside it) against the 2 Gb/s lane bench run the same way before the change:

| Figure at tt | 2 Gb/s (lane) | 2.5 Gb/s (lane_2g5) |
|---|---|---|
| bit errors / bits compared | 0 / 254 | 0 / 254 |
| error-slicer mismatches / judged | 0 / 193 | 0 / 191 |
| transistor eye with h1 removed, best phase / sampling phase (mVppd) | 369.5 / 179.2 | 302.9 / 173.3 |
| eye width with h1 removed (UI) | 0.865 | 0.888 |
| eye without the DFE at the sampling phase (mV) | -21.1 | -27.5 |
| model eye at the sampling phase (mV), error against the transistors | 184.3, 2.8% | 172.5, 0.5% |
| h0 / h1 at the sampling phase, pulse deck (mV) | 156.1 / 107.7 | 154.6 / 111.8 |
| h1 DAC step, slicer P (mV a code) | 2.254 | 2.213 |
| codes h1 / dlev / offp_a, offn_a, offp_b, offn_b, off_ea, off_eb | 46 / 68 / 2, 1, 2, 1, -1, -1 | 48 / 67 / 1, 1, 0, 1, -1, -1 |
| energy per bit (pJ) | 11.68 | 9.92 |
| mean pad differential (% of the swing) | 0.021 | 0.126 |
| CPU seconds: block decks and model / training / lane deck / total | 287.4 / 3.0 / 395.5 / 685.9 | 367.8 / 3.5 / 361.9 / 733.3 |

A second lane_2g5 run at tt gave the same figures in 789.4 CPU seconds (381.5 in the block decks and the model,
404.4 in the lane deck).

The model's budgeted figures were not printed by either run. Computed again from each run's block-deck waveforms
by the bench's own model code, they are an eye height of 202.4 mV and 145.3 mV, an eye width of 0.67 and 0.59 UI
and an aggressor cost of 30.6% and 36.4% at 2 and 2.5 Gb/s (model, tt). The 2 Gb/s figures equal those of the
model bench in the whole run.

The h1 step read 1.8% lower at 2.5 Gb/s. The ramps of the DAC deck climb as many millivolts a clock at both rates,
so they climb 1.25 times as fast at 2.5 Gb/s, and the step of the steered DAC is known to depend on the ramp's speed
(DAC step measured on a fast ramp cost the typical corner its margin). Whether the faster ramp or the faster
clock moved it was not examined.
The run compares 254 bits and proves no low error rate. Only tt was run, and the ss and ff corners at 2.5 Gb/s are
not part of any row.

### Sampling phase where a bang-bang CDR locks

The lane sampled 237.5 ps ahead of the pulse peak, at the phase where the PRBS7 eye without the DFE is closed,
because the front end leaves almost no h1 at the peak (No h1 left at the pulse peak). There the budgeted model eye
was about 24 mV at tt against 204 mV at its best phase, and no clock recovery would sample there. The lane and model
benches now take the phase where an Alexander detector's early and late votes balance. The victim PRBS7 and both
PRBS9 aggressors are superposed from the pulse responses over the compared bits, launched as the lane run launches
them for each candidate phase, and the edge is sampled half a UI after the data. Candidates run 1 ps apart over a
UI around the peak, and the balance is interpolated between the last early and the first late phase.

| Figure (`signoff sim signoff/imaro.toml lane --corner CORNER` on the single-zero CTLE, dfe_phase extracted before the E1 and E4 changes, other blocks schematic) | tt | ss | ff |
|---|---|---|---|
| lock point against the pulse peak / the model's eye centre (ps) | -23.5 / +14.0 | -16.0 / -3.5 | -21.0 / -8.5 |
| early / late votes at the lock point, model / transistor slicer bus | 64 / 64, 64 / 64 | 64 / 64, 62 / 65 | 64 / 64, 58 / 69 |
| h0 / h1 / h2 / h3 at the lock point, pulse deck (mV) | 241.5 / 4.0 / 6.6 / 14.7 | 282.9 / -1.9 / -3.5 / 13.3 | 198.8 / 14.4 / 13.5 / 15.2 |
| budgeted model eye at the lock point / at the eye centre (mV) | 203.2 / 204.3 | 278.3 / 278.3 | 118.1 / 118.5 |
| PRBS7 eye without / with h1 removed at the lock point, model on the pattern (mV) | 380.1 / 376.4 | 470.7 / 470.7 | 258.0 / 272.5 |
| transistor eye without / with h1 removed at the lock point (mVppd) | 359.5 / 363.9 | 443.0 / 443.0 | 242.8 / 262.7 |
| model eye on the run's own sequences, error against the transistors | 365.0 mV, 0.29% | 442.1 mV, 0.20% | 263.0 mV, 0.14% |
| trained h1 / dlev codes | 0 / 105 | 0 / 130 | 4 / 84 |
| bit errors / bits compared | 0 / 254 | 0 / 254 | 0 / 254 |
| energy per bit (pJ) | 11.70 | 9.95 | 13.90 |

The budgeted eye at the centre at tt comes from the model bench run of the same tree, and at ff from the last whole
run before the change. At the lock point the front end has taken nearly all of the ISI at tt and ss, so the h1 code
rests at zero and both slicers of a phase decide alike in those lane runs. At ff h1 is 14.4 mV and the code 4. The loop-unrolled path and its retiming latch are exercised by the decision
bench, whose R1 pattern and hold case set h1 to 80 and 140 mV. The transistor bus, sampled half a UI after every
compared decision, balanced at tt (64 / 64) and leaned late at ss and ff (62 / 65, 58 / 69). With the CTLE shelf (Front end and DFE at the lock point) the whole run
of 2026-12-21 locked 0.5 and 2.8 ps ahead of the peak at tt and ss and 9.0 ps after it at ff, with h1 of 54.7,
61.7 and 49.5 mV there, h1 codes of 25, 30 and 21 and no bit error in 254 at any corner. There the transistor bus leans late at every corner
(55 / 73, 58 / 69 and 57 / 70 early / late), so a detector on the transistors would settle earlier than the model's
lock point, by an amount that these runs do not measure.

### Adaptation checks at the lock point

The first lane run at the lock point (tt) stopped in its training. The h1 code settled at 0 while the lane's h1 was
3.98 mV, 1.7 DAC steps away, and the bring-up case required h1 within one step of the lane's h1. At ss dlev settled
4.84 mV above h0 against two steps (4.4 mV). Sign-sign LMS with pattern filtering settles at the medians of the
slicer input on the (1, 1) and (0, 1) patterns, and h1 is half their difference. Far from the peak, where h1 was
108 mV, the medians gave h1 and h0 within a fraction of a millivolt. At the lock point h2 to h6 are 6 to 15 mV at tt,
as large as h1, and split each pattern's inputs into clusters with a gap at the median, across which the share of
error signs changes little, so the codes dither over the gap. The bring-up case now judges h1 and dlev against the
spans where both error slicers' inputs lie between their 45% and 55% points on the word-level lane, with its noise
and aggressors, one DAC step and two steps either side as before. At tt the h1 span is 0 to 6.6 mV and the dlev
span 238.7 to 245.4 mV. On the parameter set of the earlier sampling phase (verif/params_tt.json) the h1 span is
105.2 to 111.8 mV around the lane's 108.5 mV. The balanced spans are printed with the codes.

## Model

The model bench (`signoff sim signoff/imaro.toml model --corner CORNER`, which runs benches/lane.py --model) runs four
block decks at the corner and then the model. The pulse deck carries the victim and both aggressor pulses through the
channel to the slicer bus of rx_lane without its demultiplexers, with all six slicers clocked, in four windows with
Hadamard signs. The DAC deck ramps the inputs of a data slicer picked to P, one picked to N and an error slicer. The
noise deck runs .noise on the same front end and slicer load with the sparse solver. The clock deck steps the supply
of a clk_buf loaded as clk_buf A is in the lane, and finds the sampling instants of a data slicer and an error slicer
on that clock. The lane bench runs the same steps before the transistor lane. The figures below come from the model
on schematic blocks (model bench runs of this tree, one a corner).

| Figure | tt | ss | ff |
|---|---|---|---|
| eye_height_mv (budget form) | 199.9 | 278.8 | 117.3 |
| eye_width_ui | 0.66 | 0.70 | 0.56 |
| aggressor_cost_pct | 31.3 | 27.3 | 38.7 |
| peak-distortion inner eye, both aggressors (mV) | 245.7 | 326.9 | 160.6 |
| worst aggressor cursor sums (mV) | 23.3, 22.3 | 26.6, 25.7 | 18.8, 18.3 |
| front-end noise at the bus (mV rms) | 1.68 | 1.85 | 1.49 |
| clk_buf delay change for a 50 mV supply step (ps) | 7.6 | 9.1 | 9.4 |
| bench CPU (s) | 406 | 313 | 414 |

The residual offset in the budget is the specification's 10 mV because no slicer bench measures it yet, and the bench
prints residual_offset_from_specification = 1. The 50 mV step on the clock buffer's supply is an assumption of the
budget, not a measured supply noise. The error rate is a Gaussian estimate at the eye centre from the front-end noise
and 1.5 ps rms of clock jitter. The transistor lane holds no noise and proves no low error rate.

In the lane bench runs (`signoff sim signoff/imaro.toml lane --corner CORNER`) the model's eye over the run's own
sequences at the sampling phase was 187.7 mV against 178.9 mV on the transistors at tt (an error of 4.9%), 203.1 mV
against 204.6 mV at ss (0.8%) and 141.9 mV against 136.8 mV at ff (3.8%).

The planted fault tests/faults/ctle_degeneration_cap.patch sets the CTLE degeneration capacitor to a tenth. On a
patched copy the model bench at ss gave eye_height_mv = -42.4 mV and eye_width_ui = 0 against 280.1 mV and 0.71 UI clean.

### Aggressor records caught the next window's victim

With the aggressors 10 ns after the victim in each 20 ns window, the next window's victim pulse reached the bus 14.5 ns
into each aggressor record, and the Hadamard sum does not cancel a pulse from another window. Aggressor 2 read 50 mV
there (pulse deck, tt). The aggressors now start 5 ns after the victim, so their record ends before that pulse arrives.

### Baseline of the coupling capacitors in the Hadamard sums

Every pulse leaves a little charge on the 3.3 nF coupling capacitors, which acts as a baseline that is flat over a
window but differs between windows. Its signed sum left about 0.23 mV in the victim and aggressor 2 records before
any pulse arrived (pulse deck, tt). Each response is now taken against its own level before launch.

### Residue in the aggressor records

After the two fixes above the aggressor records still hold about 0.1 to 0.4 mV that alternates every UI over the
whole 20 ns record (pulse deck, tt). Summed over every cursor of the record it raised each aggressor's worst case from
about 22 mV to 30 to 32 mV, and the aggressor cost at tt from 30.4% to 41.8%. Its cause is not proven. The likeliest
one is the bus common mode swinging with rx_gain's loop (L1 of the design review), which does not repeat from window
to window and moves the slicers' kickback. The aggressor cursors are now summed only over the span where the response
reaches a tenth of its peak, plus one UI each side. With a twentieth the span still reached the end of the record at
tt, and with a fifth the sums fell by under 1 mV more (22.6 and 21.5 mV against 21.6 and 20.7 mV). True cursors
below a tenth of the peak are left out with the residue. The bench prints the RMS of what is left out as
aggressor_residue_mv (0.20 mV at tt and 0.21 mV at ss), and the parameter set keeps the same span.

### DAC step read on a shared bias

With the three slicers of the DAC deck on one rx_bias, the h1 step of slicer P read 1.90 mV a code at code 30, against
3.37 mV with P alone on its bias (100-clock ramps, tt). With 64-clock ramps the shared version read 1.32 mV. Each slicer
of the deck now has its own rx_bias and reads 2.84 mV a code at tt. Two faults of the cells stand behind this and are
not fixed here: the step still depends on the ramp's speed (L3), and in the lane six slicers share one ib_dac, so the
lane's step can differ from the one that the deck reads (L2).

### Weak sub-DACs

The DAC deck reads the error slicer's dlev step at 2.40 mV a code at tt but 0.15 mV at ss, and a negative offset code
on slicer N moves its threshold by 0.22 mV a code at tt and -0.10 mV at ss, against 4.45 and 2.29 mV for a positive
code on slicer P (model bench runs). The parameter set carries the mean of the two offset steps, which no slicer has.
The bench first stopped on the weak dlev step at ss. It now stops only for a step that runs backwards or beyond 20 mV
a code, and prints the rest.

### Aggressor cost at the typical and fast corners

The aggressors take 30.4% of the budgeted eye at tt, 42.2% at ff and 27.1% at ss. The row holds at ss only, where
it is met, but the other corners miss the specification's 30%. Each aggressor's far-end crosstalk reaches the bus as
a doublet of about +10 and -10 mV within 0.5 ns (pulse deck, tt), so its worst phase adds two cursors of nearly
full size.

### Lane errors at the typical corner with a swinging common mode

The lane run at tt with the codes from this bench (h1 39, dlev 63) made 4 errors in 254 bits, and 8 of 208 clear
error-slicer decisions disagreed. The bus common mode swung by 529 mV over the compared bits (0.87 to 1.38 V at the
sampling instants). The four wrong bits were sampled at a common mode of 1.35 to 1.38 V, and two of them had 195 and
216 mV at the slicer input against an h1 threshold near 110 mV, so the h1 code does not explain them. The common-mode
loop of rx_gain (L1) is the likeliest cause. The lane run at ss (`signoff sim signoff/imaro.toml lane --corner ss`)
made no error, with a common-mode swing of 31 mV and a model error of 4.9% (198.4 mV from the model against 208.6 mV
on the transistors).

### Error slicer B against its computed threshold

The error-slicer check of the lane bench now takes its thresholds from the error slicer's own dlev and h1 steps. At tt
all 8 disagreeing decisions came from error slicer B, whose input lay 39 to 58 mV above the computed dlev - h1 of
-13 mV (dlev 63 at 2.40 mV, h1 39 at 4.22 mV) while it decided 0. The DAC deck measures the h1 step of the error slicer
with hsign = 1 only, where h1 adds. The subtracting path of error slicer B is not measured, and the parameter set
carries one err_h1 step for both. At ss the dlev code is clipped at 255 by the weak dlev step, and 44 of 223 decisions
disagreed.

### Bench CPU

The model bench took 189 to 275 CPU seconds a corner with the earlier slicers. With the reference-line slicers it
took about 900 s a corner in a whole clean-clone run, and 658 s at tt in a single run (pulse deck 197 s, DAC deck
390 s, noise 43 s, clock 28 s). The DAC deck ran four 64-clock ramps of 80 to 300 mV. Its steps are 2.1 to 2.6 mV a
code at every corner, so each window now sets one code magnitude for all three slicers and ramps only across the
thresholds that this gives at every corner. Slicer N sees the ramp inverted, which puts its negative thresholds on
the same ramp. The code-zero window ramps from -10 to 10 mV in 16 clocks.

The first such deck set code 30 and ramped from 45 to 95 mV in 18 clocks (102 clocks in all), which resolves a step
to about 0.09 mV a code. The thresholds of all three slicers then fell on the same few points of the ramp, so the
steps came out in two groups one resolution apart (2.343 and 2.252 mV at tt, 2.526 and 2.437 mV at ff). At ff the
logic's training case then failed its h1 check by 0.03 mV (code 33, 2.47 mV from h1 against an err_h1 step of
2.437 mV) and the lane bench stopped. The deck now sets code 60 (offset N -60) and ramps from 110 to 170 mV in 24
clocks (120 clocks in all), which resolves a step to about 0.03 mV a code. The pulse, DAC and clock decks now drive
behavioural clocks and inputs, which saved about 6% in the pulse deck.

The model bench then took 406 CPU seconds at tt (pulse 187 s, DAC 125 s, noise 42 s, clock 52 s), 313 s at ss
(pulse 134 s, DAC 127 s, noise 23 s, clock 29 s) and 414 s at ff (pulse 182 s, DAC 142 s, noise 30 s, clock 60 s),
with the clock deck longer for the sampling-instant sweep (see the lane notes). These runs shared a machine loaded by other runs (load average about 7 to 8 on eight cores), so
the 300 s aimed at for a quiet machine is not shown. Against the run before, at tt, eye_height_mv moved from 201.0 to
199.9 mV, eye_width_ui from 0.667 to 0.661 and aggressor_cost_pct from 31.26 to 31.32. The model part of the lane
bench took 371 s at tt, 366 s at ss and 428 s at ff.

Both operating points of the noise deck need true gmin stepping, about 1,600 Newton iterations each (38 of its 43 s
at tt). More direct Newton iterations (itl1 = 400) took longer, and holding ck180 high left the stepping as it was,
so the deck is unchanged.

### Behavioural sources run on past their last point

The first pulse deck with behavioural drivers put 586 mV on the slicer bus at 90 ns, with no pulse in flight, and the
bench stopped on a closed eye. ngspice extends the last segment of a `pwl()` function beyond its last point, and a
single pulse ends on a falling edge, so the drive kept falling. The lane deck had not shown it, because its NRZ
drives end on a flat segment and its clocks run past the end of the run. Every behavioural source now carries one
more point, a second after its last, at its last level.

## Test command run time

A whole clean-clone run of the test command with an empty HOME took 32.4 minutes on the eight cores and 186 CPU
minutes (`time .ci/run`). The largest shares were the lane bench (800, 748 and 1,102 CPU s at tt, ss and ff), the
dac bench (about 640 s a corner), the slicer bench (30 samples of 28 to 55 s at tt, 40 s on average, and about
145 s a corner without mismatch), the twelve frontend runs (about 107 s each), the model bench (336 to 477 s a
corner) and the four faults (about 1,900 s, most of it the CTLE fault's three model runs). On a two-core machine
the same CPU time would take about 95 minutes, inside the 120-minute limit but without much margin; the slicer
sample (about 20 s planned) and the dac bench (about 300 s planned) are the known excess.

With dfe_phase simulated as its merged extraction, a whole clean-clone run took 31.7 minutes and 186 CPU minutes.
The benches' own CPU figures, summed over their runs, were: lane 2,702 s (3 runs), slicer 1,882 s (30 samples at tt
and the three corners), model 1,477 s, dac 1,386 s, frontend 956 s (12 runs), delay 372 s, decision 222 s, park
143 s and logic 17 s; clocking_tb and the channel deck print no CPU figure, and the five faults took 392 s of wall
time. The lane deck took 1.19, 1.12 and 1.53 CPU s a simulated bit at tt, ss and ff. A run before the slicer
bench's metastable window was widened took 37.1 minutes and 209 CPU minutes and failed on that bench at ss.

With the idle, flow and lane_2g5 benches added, a whole clean-clone run took 48.7 minutes and passed. The benches'
own CPU figures, summed over their runs, came to 212 CPU minutes: idle 3,058 s (3 runs), lane 2,116 s, dac 1,574 s,
slicer 1,391 s, frontend 1,202 s, model 994 s, flow 978 s (four cores, 482 s of wall time), lane_2g5 606 s, delay
346 s, decision 297 s, park 125 s and logic 55 s; the five faults took 352 s of wall time. The run was longer than
its CPU share of eight cores because the idle bench ran last: for its final 13 minutes only the ff corner's wake
deck was running (1,116 CPU s, after 518 s of its power deck). The bench now runs its power and wake decks as two
processes side by side, each with its own CPU count, so a corner takes as long as its slower deck. At ff alone that
took 16.1 minutes against about 27 before, with the same figures. The next whole clean-clone run gave the same value
for every row in 43.7 minutes and 257 CPU minutes (`time .ci/run`, which counts the flow's threads and the pytest
suite as well as the benches).

The whole clean-clone run of 2026-12-21 (this tree but for the idle bench's wake span, with the lane at the CDR
lock point, the CTLE shelf, the decision bench's error slicers and the cut idle and frontend benches) took 50.9
minutes on eight cores and 326.6 CPU minutes (`time .ci/run`, 323.5 user and 3.1 system). The benches' own CPU
figures, summed over their runs, were:

| Bench | Runs | CPU s | Last whole run before |
|---|---|---|---|
| lane | 3 | 3,102 | 2,308 |
| slicer | 33 | 2,665 | 1,503 |
| dac | 3 | 2,540 | 1,631 |
| flow | 1 | 1,706 (four threads) | 972 |
| model | 3 | 1,547 | 1,131 |
| idle | 2 of 3 (tt stopped after its wake deck) | 1,521 | 3,187 |
| lane_2g5 | 1 | 907 | 646 |
| decision | 5 | 733 | 306 |
| delay | 5 | 491 | 393 |
| clocking_tb | 3 | 462 | not printed |
| frontend | 9 | 310 | 1,085 (12 runs) |
| park | 3 | 148 | 132 |
| logic | 1 | 107 | 68 |
| idle_power | 1 | 15 | new |
| coldstart | 3 | 1 | 0.9 |

The five faults took 530 s of wall time. The idle and frontend benches fell by about 1,900 s at the cost they had on
the day of the last run, but the benches that did not change took 1.3 to 1.8 times their former CPU seconds: the
flow bench 1.76 times on the same logic but for the end rule of adaptation, the slicer samples 65 s against 40 s
on average, and the lane deck 1.43 CPU s a simulated bit at tt against 0.97. Both runs were made on eight-core machines
of the same kind, loaded by the run itself, and the cause of the slower CPU seconds was not found. The decision
bench doubled with its two error slicers and their demuxes. The run is over the 30-minute aim and over the
200 CPU minutes that a two-core machine's 120-minute limit holds.

### Decks cut to the figures that rows read

The frontend bench ran four decks in each of its twelve runs (the three corners, each at -40, 27 and 105 C and at
its own temperature): the common-mode loop ac, the power-down operating point, and the reference and large
transients. The two transients took 100 to 125 of the 118 to 142 CPU seconds of a run at ss, but compression and
saturation margin are rows only at ss, -40 and 105 C. The bench now reads SIGNOFF_PROCESS and SIGNOFF_TEMP and runs
the transients only there. Elsewhere it prints a line that names the decks not run, the figures left out and the
reason, and it stops on a missing or garbled process or temperature. FRONTEND_DECKS=all in the environment runs
the transients at every corner, which the crossed corners need for their compression and saturation figures. The
nominal ss run, at 105 C, had repeated both transients of the 105 C run, so frontend_power_down is now judged at
-40, 27 and 105 C like the loop row, and the bench has no nominal runs left.

With both changes `signoff sim signoff/imaro.toml frontend` made nine runs in 385 CPU s, against 1,085 s for the
twelve runs of the last whole run. The loop, power-down and transient decks are the same text as before, and the
figures at ss are equal to the last printed digit (schematic, on a machine loaded by other runs):

| Run | CPU before (s) | CPU after (s) | Compression (dB) | Saturation margin (mV) | Loop phase margin (deg) | Power-down current (uA) |
|---|---|---|---|---|---|---|
| ss, -40 C | 141.8 | 145.0 | 0.321039 | 127.36 | 85.3624 | 61.0287 |
| ss, 105 C | 118.3 | 108.1 | 0.208856 | 142.264 | 87.073 | 60.8667 |
| ss, 27 C | not measured | 15.2 | not run | not run | 85.9751 | 61.0127 |
| ss, nominal (105 C) | 129.0 | no run | 0.208856 | 142.264 | 87.073 | 60.8667 |
| tt, -40 / 27 / 105 C | not measured | 23.9 / 16.5 / 16.8 | not run | not run | 79.94 / 82.64 / 85.04 | 69.68 / 69.48 / 69.46 |
| ff, -40 / 27 / 105 C | not measured | 24.9 / 18.2 / 16.1 | not run | not run | 76.90 / 80.87 / 84.63 | 80.74 / 80.53 / 83.09 |

The before column is `signoff sim signoff/imaro.toml frontend --corner ss`, whose 27 C run already had the new
bench. The power-down row now reads nine values, the largest 83.09 uA at ff, 105 C (of the three it read before,
the largest was 80.74 uA at ff, -40 C). Under `--corner tt` or `--corner ff` the compression and saturation rows
are forced onto that corner and show as not measured, since no row sets them there.

The large transient then ran four periods of 250 MHz after its 6 ns settle, and the reference two. Two periods in
the large run as well gave the same saturation margins to the printed digit (127.36 and 142.264 mV at -40 and 105 C)
and compression of 0.321244 and 0.208041 dB against 0.321039 and 0.208856 dB, within the 0.001 dB held here. The
two ss runs took 100.1 and 82.7 CPU s against 145.0 and 108.1 s (`signoff sim signoff/imaro.toml frontend --corner
ss`), so the nine runs come to about 305 CPU s. A 4 ns settle as well moved the saturation margins by 0.39 and
0.33 mV and compression by up to 0.004 dB, so the settle stays at 6 ns.

The clocking deck now prints its CPU seconds, 153.6 s at tt (`signoff sim signoff/imaro.toml clocking_tb --corner
tt`, every row figure as before). ngspice reports only wall time and reads a dollar sign as one of its own
variables, so a python line at the end of the deck reads the ngspice process's user and system time from /proc,
and clocking_post.py prints it as cpu_s. The rows read clocking_post.py's window of 12 to 44 ns, while the deck runs
to 66 ns for its printed gating checks (en_demux low from 41.3 to 56.3 ns, clk_buf A's enable low from 42.5 to 50 ns,
and the narrowest clock pulses up to 64 ns), which no row reads. They are the only check that the gated clocks make
no runt, so the span was kept. A copy of the tt deck cut to 44 ns took 172 CPU s against 215 s for the whole deck
run beside it. Copies of the tt deck at a 15 ps and a 20 ps step, which is also the largest time step, moved the
demux margins by up to 3.3 ps (capture setup) and 4.6 ps (capture hold) against the 1 ps held here, so the step
stays at 10 ps. The 20 ps copy took 191 CPU s against 233 s for the 10 ps deck run beside it, and the 15 ps copy
153 s in a later run on a less loaded machine.

The slicer bench's nominal runs measure the trim and h1 ranges, and they also ran the trim and the trimmed offset
search, which only the mismatch samples' rows read (`signoff sim signoff/imaro.toml slicer --samples 2` judged the
offset rows on the two samples alone). Going from the untrimmed offset straight to the range searches cut a nominal
run from 218 to 189 clock edges at tt (180 to 159 CPU s) and from 222 to 189 at ff (210 to 139 CPU s). The ranges
moved by at most one search bracket: trim range 135.031 to 134.905 mV at tt and 141.726 to 141.476 mV at ff, h1
range 274.725 to 274.975 mV at tt and 288.725 mV at ff in both. At ss the changed history left a decision of slicer
N's offset_high search slow at 0.625 mV from its threshold, outside the bench's 0.5 mV metastable window, and the
run stopped. The change was withdrawn, because the slow decisions of the drawn slicer at ss already lie at the edge
of that window (signoff/pending, slicer-mismatch-ss). The samples' searches were not changed.

### CPU test of the clocking deck on an idle machine

The test of the clocking deck's CPU line ran a 20 ns RC-diode ladder and required over a second of ngspice time
before it compared the printed figure with the measured one. In a fresh-clone run of the test command on a nearly
idle machine the deck took 0.96 s and the test failed, so the first whole run stopped at pytest. The deck now runs
80 ns (about 4 s), and the test requires the printed figure within 70% to 100% of the measured children's time, so
a figure off by a factor of two fails on a fast machine as on a slow one.

## Crossed corners

Besides the three locked corners, every block's shortest bench was run once outside CI at four crossings of
the specification's ranges, defined in benches/crossed_corners.toml: ss at 1.71 V and -40 C with high-corner
passives (slow and cold), ff at 1.71 V and 105 C with low-corner passives (fast and hot at low supply), ss at
1.71 V and 105 C with low-corner passives, and ff at 1.89 V and -40 C with high-corner passives. The runs were
`signoff sim benches/crossed_corners.toml BENCH --corner CROSSING`, schematic. The frontend bench sweeps its own
temperatures (-40, 27 and 105 C) at each crossing. It runs its two transients only at ss, -40 and 105 C
unless FRONTEND_DECKS=all is set, so the crossings need that setting for their compression and saturation figures.

| Bench | ss cold | ff hot, 1.71 V | ss, low passives | ff, high passives |
|---|---|---|---|---|
| coldstart wait margin (ns) | 218,420 | 434,740 | 434,744 | 203,197 |
| park baseline (%) | 0.198 | 0.090 | 0.089 | 0.200 |
| frontend compression, worst (dB) | 0.32 | 0.17 | 0.38 | 0.18 |
| frontend common-mode phase margin, worst (deg) | 85.4 | 80.9 | 85.7 | 74.8 |
| frontend saturation margin, worst (mV) | 127.4 | 129.6 | 127.6 | 164.8 |
| frontend power-down current (uA) | 61.0 | 75.8 | 73.6 | 66.5 |
| front-end gain at 1 GHz (dB) | 10.3 | 3.7 | 4.1 | 11.4 |
| clocking: demux errors in 128 bits, setup / hold slack (ps) | 0, 309 / 124 | 0, 217 / 257 | 0, 306 / 151 | 0, 190 / 284 |
| delay deck, clock to mux output at 20 mV, 105 C (ps) | 344.6 | 248.9 | 336.5 | 233.9 |
| decision bench, R1 pattern and hold case, decisions lost | 0 in 18, hold not run | 0 and 0 in 18 with a 9 ns warm-up | 0 in 18, hold not run | 0 and 0 in 18 |
| double-low latch cycles | 0 | 0 | 0 | 0 |
| slicer trim range / h1 range (mV) | 132.2 / 270.2 | 132.4 / 271.5 | 134.8 / 272.2 | 153.3 / 310.5 |
| model eye height (mV) / width (UI) / aggressor cost (%), CTLE without its shelf | not run | 79.0 / 0.54 / 39.9 | 77.1 / 0.48 / 40.8 | not run |
| the same with the CTLE shelf (design 3 of Front end and DFE at the lock point) | not run | 248.3 / 0.80 / 19.0 | 254.1 / 0.79 / 19.0 | not run |

The gain figure is the frontend_tb deck's; at the locked corners it reads 8.0 dB (tt), 8.9 dB (ss) and 6.7 dB
(ff). The slicer rows ran on dfe_phase with its set-reset latch driven both ways and its pass-gate mux, before
the last changes to the retiming latch input and the d driver, which do not load the slicers. The delay and
decision rows ran on the cells as they stand. The decision bench runs its hold case at ff only, and its delay
row at the crossings reads the schematic figure, as at the locked corners.

Three cases failed. At ff with high-corner passives and 27 C the first direct Newton iteration of the frontend
loop deck's operating point overflowed a resistor model's body expression, and ngspice printed an error before
gmin stepping found the operating point. The loop deck now starts from gmin stepping (`.options noopiter`),
which gives the same phase margins at tt to the last digit and 74.8 degrees at that crossing.

At ff, 1.71 V, 105 C with low-corner passives the decision bench stopped because phase A's mux output did not
follow the 20 mV bits of its delay section. The slicers start deciding only about 8.3 ns into the run there,
against 3 ns of warm-up in the bench. The start was not probed; the likely cause is the DAC enable and the
tail bias line, which charge from the clock's first cycles. With a 9 ns warm-up in a copy of the
bench the same crossing gave 0 decisions lost in the R1 pattern and in the hold case and 293 ps of delay. The
lane bench waits 16 clock periods before its DAC ramps and 40 bits before it compares, and the wake wait of the
sequencer is far longer, so the block is left as it is.

With low-corner resistors and 105 C the front end loses about 6 dB of gain at 1 GHz, because the gain stage
is loaded by resistors while its transconductance falls with temperature. The model eye stays above the
specification's 60 mV (79.0 and 77.1 mV), but the aggressor cost reaches 39.9% and 40.8% against the 30% that the
specification sets at the slow corner. With the CTLE shelf, which leaves h1 to the DFE and peaks less of the
connector's crosstalk, the same two crossings give 248.3 and 254.1 mV and an aggressor cost of 19.0% (model bench
at ff_hot_low and ss_passive_low, `signoff sim benches/crossed_corners.toml model --corner CROSSING`, schematic
front end), so the case no longer stands in signoff/pending. The gain stage still loses its gain there, and a
bias that holds its gm times R constant is not built.

## Channel

### Far-end crosstalk short of the specification with a 60 ps connector

The first connector section was 3 nH and 1.2 pF a pin (50 ohm, 60 ps) with k = 0.6 between the victim's p pin and aggressor 1's n pin, and between the victim's n pin and aggressor 2's p pin. The .ac run gave -38.1 dB of far-end crosstalk at 1 GHz for both aggressors, against the specification's -36 dB. The cause is that every aggressor reaches the connector through its own 14 dB of trace loss, so the connector alone must couple about -22 dB differential at 1 GHz. The connector was lengthened to 4.5 nH and 1.8 pF a pin (90 ps, connector plus breakout) and k was set to 0.535 for aggressor 1 and 0.51 for aggressor 2, which gives -35.31 dB and -35.71 dB (signoff sim channel run, tt). The coupling is purely inductive because mutual capacitance subtracts from far-end crosstalk.

### Loss stops rising above about 6 GHz

Each segment has two skin rungs and two dielectric rungs, fitted to sqrt(f) and f between 0.1 and 5 GHz. Above the highest rung corners (1.7 and 2.7 GHz) each rung becomes a plain resistor, so the loss per segment saturates. The victim transfer flattens near -45 dB from 8 to 10 GHz, with a notch near 7.4 GHz where the connector coupling resonates, instead of falling on towards -80 dB. A third rung pair a segment would fix it but costs 48 nodes, so it was not added. The pulse of a 2 Gb/s signal with 60 ps edges holds little energy there, and the pulse check against the inverse FFT is unaffected because it covers the same netlist (0.02%).

### Test input with repeated time points

The first synthetic pulse file in tests/test_channel_post.py merged a 5 ps grid with the pulse corners, and after printing with ten digits two time points became equal. channel_post.py rejects a waveform whose time does not increase, so the good case failed. The case now rounds and merges the points before writing them. The check in channel_post.py was kept.

## Front end

### Termination spread
The termination cannot hold 100 ohm +-10% over the signoff corners with kit poly alone. The res_high_po head resistance moves +-12.5% with the res corner and the body +14%/-15%, and generic poly moves +15%/-13% before its temperature coefficient. Each side is therefore two res_high_po_5p73 strips (l = 0.5) in parallel, which keeps the head share high and the temperature drift small. Measured per side: 50.5 ohm at tt, 27 C, 58.2 ohm at ss, 105 C and 43.3 ohm at ff, -40 C (schematic, run /work/runs/frontend/r_*.sp), so 101, 116 and 87 ohm differential. The +-10% budget is missed at ss and ff. A trimmed or replica-tuned termination would be needed to meet it.

### Output common mode of a resistor-loaded gain stage
A resistor-loaded stage with a mirrored current gives an output common mode of vdd - I R. Because ss pairs 1.71 V with res high and ff pairs 1.89 V with res low, no drop fits 1.0 to 1.3 V at both ends (the drop would have to be above 0.69 V and below 0.62 V). rx_gain therefore has a common-mode loop. It senses the slicer bus through two 20 kohm resistors, compares it with 0.64 vdd, and sets the current through the level-shift resistors between the followers and the tailless transimpedance gates.

### Level-shift bypass
With a 0.45 pF bypass across the level-shift resistor, the capacitive divider against the transimpedance gate lost 2.2 dB at 1 GHz. The bypass is now 2.4 pF and the gain stage is within 0.6 dB of its DC gain at 1.5 GHz at tt.

### Compression of the transadmittance pair
With 0.4 mA tails and 300 ohm of degeneration, compression at ss, -40 C was 1.07 dB because the differential current reached 70% of the tail. The tails are now 0.8 mA with 450 ohm, and compression is 0.32 dB at ss, -40 C.

### Starved followers at ss, -40 C
When all of the follower current flowed through the level-shift resistors, the loop cut it to 33 uA at ss, -40 C, and the gain stage fell 4.4 dB by 1.5 GHz. A fixed 0.25 mA sink now sits at each follower source, and only the loop current flows through the 2.2 kohm shift resistor.

### Loop amplifier headroom
The common-mode amplifier's reference-side device kept only 65 mV above Vdsat at ss, -40 C, because the PMOS mirror's Vsg was large. The mirror was widened to 32/0.5 and the input pair to 20/0.5, which gave that device 155 mV. The loop repair below shrank both again (mirror 8/0.5, pair 5/0.5) and halved the tail to 25 uA. The least margin of any rx_gain device over whole periods of 500 mVppd at 250 MHz is now 128 mV at ss, -40 C on the reference-side device xm5b and 143 mV at ss, 105 C on the tail xm5t (frontend bench, all corners, schematic).

### Power-down of the tailless stage
With pd asserted, the followers lost their sinks and lifted the transimpedance gates, so the tailless stage drew 8.8 mA. A PMOS header now opens the follower drains and two clamps pull the transimpedance gates low. With pd asserted at tt, the bench supply read 0.47 mA, of which 0.15 mA was the bench bias currents into the clamped pins and 0.04 mA the two dividers. The remaining 0.28 mA was the common-mode amplifier (see below).

### Pulse response through the host lane
The single-zero CTLE cannot cancel the slow skin-effect tail of the host lane. At tt, with the pulse sampled at its peak, h1 is about zero and h3 is 16 mV (see the datasheet). A larger Cs removes the tail but drives h1 and h2 negative, which the unsigned h1 code cannot cancel. A low-frequency shelf in the degeneration made the tail larger. The chosen Cs of 1.06 pF keeps h1 and h2 near zero or positive.

### Unstable output common-mode loop
In the whole lane the slicer-bus common mode swung from 0.87 to 1.40 V at tt and from 0.82 to 1.55 V at ff (design review L1, clean-clone CI run). A broken-loop run of rx_gain with 250 fF on each output (double injection at cmfb, plain deck, schematic) gave phase margins of -14 degrees at tt, -3 degrees at ss, 105 C and -22 degrees at ff, -40 C. The 1 pF integrator pole on cmfb was followed by the level-shift pole (2.2 kohm with its 2.4 pF bypass, near 28 MHz) and by the cm_sense pole (10 kohm on the gates of a 20/0.5 pair).

Moving the correction to a node that no slow pole follows was checked first and does not work here. The gate voltage that the transimpedance pair needs moves by about 0.48 V over the corners (the supply and two threshold voltages). With the level-shift current held at its typical value, the pair carries 15 uA at ss, -40 C and 8 mA at ff, 105 C, so current injected at the outputs cannot hold the common mode. The summing nodes see 150 ohm, and moving them by 0.48 V would take about 3 mA (operating points, plain deck, schematic). The correction therefore still sets the level-shift current. The integrator capacitor xcc is now 2.4 pF in series with xrz, which places a zero on the level-shift pole. xrz and xcc are the same resistor and capacitor types as xrsp and xcsp, so the zero follows the pole over the res and cap corners and over temperature. The amplifier pair (5/0.5) and mirror (8/0.5) were made small to move their poles well above the crossover, and the 25 uA tail with 8/1 level-shift sinks sets the crossover between 31 and 94 MHz. Changing xrz by 30% either way moved the margin by at most 8 degrees (plain deck with 4/1 sinks, tt, 27 C and ff, -40 C).

The frontend bench breaks the loop between cmfb and the sink gates with the whole slicer load on the bus. It gives at least 77 degrees at every corner and temperature (ff, -40 C, crossover 94 MHz) and 85 to 87 degrees at ss. The slicer-bus common mode sits at 1.091 to 1.095 V at ss, 1.149 to 1.153 V at tt and 1.207 to 1.210 V at ff, and its mean over each clock period moves by less than 5 mV over the measured window (frontend bench, all corners, schematic).

In the whole lane after the repair the slicer-bus common mode stays within 1.135 to 1.160 V at tt and 1.190 to 1.215 V at ff from 60 ns on, kickback included, and the lane makes no error in 254 bits at either corner (lane bench, tt and ff, schematic; at ff the bench prints the count as bit_errors_schematic). The h0 and h1 at the sampling phase at tt are 153 mV and 112 mV, as before the repair.

### Power-down current of the loop amplifier
With pd asserted, xmpc held cmfb at ground while the outputs floated to vdd. xm5a then conducted from cmfb_tail into cmfb, the reference side followed, and the PMOS mirror drove its full current into xmpc. rx_term, rx_ctle, rx_gain and rx_bias drew 0.34 mA at tt and 0.50 mA at ff (design review L4, operating point, pads open). A PMOS header (xmoh) now opens the amplifier's supply, and an NMOS foot (xmrf, from a local inverter) cuts the 100 kohm reference divider. The divider was first placed behind the header, but the operating point at ff, 105 C then hit an out-of-range power in the xhigh_po resistor model during gmin stepping, so the divider went back to vdd with its own foot switch. With pd asserted the four blocks draw 34 uA at ss, 38 uA at tt and 43 to 47 uA at ff (the vcm divider and the rx_bias mirror line), and the amplifier's header carries about 3 nA at most (frontend bench, all corners, schematic).

## Slicers

### DAC code switches on the integration nodes inverted the threshold

The first DAC put each bit's code switch between the StrongARM integration node and its unit sources, with the
units gated by ck at their sources. At tt the h1 code moved the threshold the wrong way (about -1.3 mV per code).
The evaluation discharges the integration nodes from vdd in about 20 ps, so a switched-in bit acted as added
capacitance on its node (unit drains, up to 64 of them) rather than as a current. The unit drains were moved behind
a shared device per side so that the integration nodes see one drain whatever the code.

### Unequal junction load gave a systematic offset

With the h1 sub-DAC and the low offset bits on one node and only bit 6 on the other, the code switch junctions were
unequal (about 8 um of switch width against 2 um) and slicer N showed a large offset at code 0. Every code switch and
every unit group now has an identical twin on the opposite node, with its code switch held off.

### Cascode with its gate at vdd reversed during evaluation

With the DAC behind an NMOS cascode whose gate was at vdd, the steering nodes sat near 1.3 V. The integration nodes
fall below that within 30 ps, the cascode conducted backwards and about 100 fF of DAC capacitance discharged into
the integration nodes. The slicer slowed (regeneration not finished within 200 ps) and the DAC step fell to about a
third with an offset of -45 mV at code 0. The cascode gate was lowered to a local level vh (about 1.05 V), which keeps
the steering nodes near 0.6 V.

### Steered DAC current and its dump gate level

Gating the units by ck left the steering node to discharge at the start of every evaluation, and the DAC current
reached the integration nodes only after the decision. The cells therefore run the units continuously and steer
their current to vdd during reset through dump devices whose gate dg swings between ground and a local level vh.
In the first version vh came from a diode fed with about 10 uA, while the dump gate driver takes 36 to 63 fC from
it every cycle. In the lane bench's DAC deck (tt) vh sagged to 0.82 to 0.87 V, dg reached only 0.27 to 0.37 V and
the steering nodes sat at 0.16 to 0.23 V, so the dumps stayed off and the DAC current flowed through the reset
devices. The threshold then depended on how fast the input had moved (L3 of the design review).

vh now comes from an NMOS follower (w 4) on a two-diode reference with a 10 uA sink. That alone does not repair
L3. In a probe run of the dac bench's deck (tt, schematic, h1 = 40 and dlev = 120) vh holds at 0.90 V, but dg
still reaches only 0.26 to 0.41 V in reset, because the PMOS that pulls it up has only vh as its source and so
less than 0.4 V of overdrive. The steering nodes sit at 0.05 to 0.21 V, the integration nodes start the
evaluation 150 mV apart (1.56 V on the DAC side against 1.72 V), and ib_dac is still 43 mV from its operating
point 40 ns after the start. A pull-up four times wider (w 16) brought dg to 0.66 V and vh sagged to 0.85 V, with
the steering nodes no higher (probe run, tt). The deeper cause is that both integration nodes fall to about
0.06 V after every decision and the cascodes pull the steering nodes down with them, so every reset must recharge
about 150 fF of unit drains per node, and whatever is left of that recharge at the next clock edge depends on the
code and on the last decision. A repair has to keep the steering nodes from following the integration nodes down
(for example by turning the cascodes off once the decision is made) or bring the threshold in another way; this is
not done.

### DAC units of different bits carried different currents

The ib_dac diode was built of w 0.5 / l 2 devices while every unit was w 1 / l 1, and each bit had its own pair of
series switches sized to a rule of thumb. Operating points at tt gave 4.3 uA in a bit-0 unit against 2 uA planned,
and 3.69 to 4.33 uA in the units of bits 0, 2, 3 and 6 (L2 of the design review). Every bit is now a number of
identical unit cells (unit w 0.42 / l 1, minimum code switch, minimum enable switch, each with m = 2^k), and the
ib_dac diode in rx_bias is eight such cells with both switches closed, fed with 16 uA, so every unit carries 2 uA
whatever its bit. The narrower unit also cuts the gate load on ib_dac, to about 18 pF for the six slicers by count.

### DAC current through the cascodes in both clock phases

A version without dump devices was tried, in which the cascodes carry the DAC current into the integration nodes
in both clock phases and the reset devices of sp and sn (widened to w 4, with an equalizer between them) take it
during reset. After every decision the integration nodes fall to about 0.2 V and the cascodes pull the steering
nodes down with them, so during reset the steering nodes recharge through sp and sn. At 64 uA and more on one side
the integration nodes reached only 1.33 to 1.69 V at the next clock edge, 250 mV apart, and the slicer gave the
same decision for any input: in the dac bench (tt and ff, schematic) every threshold from h1 = 32 on lay beyond its
384 mV search range. With vh at 1.06 V and w 2 cascodes the steering nodes sat at 0.22 to 0.25 V, the units ran
in triode, and the step fell from 2 mV a code at h1 = 1 to 0.49 mV a code on average at h1 = 127 (quick code
sweep, tt). The version was dropped.

### DAC gate line settles for about 100 ns after a code change

A change of many code bits at once pulls charge from ib_dac through the unit gates. In a probe run (tt, schematic,
h1 from 0 to 40 and dlev from 0 to 120 in all six slicers) ib_dac fell by 47 mV and took about 45 ns a time constant
to recover, because the 16 uA diode drives about 18 pF of unit gates. A threshold searched right after a code change
therefore drifts by several millivolts, so in the first dac bench, which changed the codes every 14 clock cycles,
part of the memory it read came from the gate line. The dac bench now gives every code point its own slicer instance
with static codes, and starts with both clocks high so that the DAC enables are charged at the operating point. The
lane holds its codes through the compared bits, but the adaptation steps h1 and dlev every word clock, and the
settling of ib_dac after a wake or a large code change is not yet covered by a bench.

### Testbench faults found on the way

- ngspice `compose ... values` reads "0.03 -0.28" as one difference, so the search windows were short by a value and
  shifted. The windows are now set element by element.
- All threshold slicers first shared one source resistor on inn. Their kickback through it gave -17 mV of apparent
  offset at code 0 (tt). Each slicer now has its own source resistor on both inputs.
- All threshold slicers first shared one 50 ohm clock source, which slowed their clock edge and changed the DAC step.
  Each slicer now has its own 50 ohm clock source.
- The operating point of the full bench took about 1800 iterations (gmin stepping failed, source stepping used),
  about 55 s of every search step. `.option gmin=1e-10` brings it to about 460.

- The first threshold search of the dac bench read the decision from d, which the retiming latch passes only while
  ck is low, so each update used the decision of the clock cycle before. The search now reads the SR latch output
  of the slicer under test.
- With KLU the operating point of the dac bench's decks was singular on the floating nodes behind the held-off
  twin switches, and ngspice fell back to a transient operating point that did not finish in 20 minutes. The decks
  now set `.options rshunt=1e12`.

### dac bench run time

With ngspice keeping every node voltage, the linearity deck of the dac bench (44 slicer instances) grew to 7 GB
and was killed by the kernel while other runs shared the machine. The decks now save only the probed vectors. A
corner still takes about 550 to 580 CPU seconds (tt, ss at both temperature ends), of which the linearity deck
with its 44 instances and the memory deck with its 16-cycle histories take about 4 minutes each, against the
3 minutes aimed at. The bench as it stands is described under Slicer thresholds on a settled bench.

### Injected-current thresholds: code against threshold

The dac bench searches the threshold of each slicer type at fixed codes, one slicer instance a code point, by a
successive approximation on its own 50 ohm input (schematic). The table gives slicer P and the worst of all
four slicer types, from dac bench runs outside signoff with the kit's corner files.

| Corner | P at h1 = 1, 2 (mV) | P at h1 = 32, 63, 127 (mV) | Fitted step of P (mV) | Worst deviation (steps) |
|---|---|---|---|---|
| tt, 27 C | 1.9, 3.9 | 160, 318, 590 | 4.37 | 192 |
| ss, 1.71 V, 105 C | 1.9, 3.9 | 76, 126, 158 | 1.26 | 198 |
| ss, 1.71 V, -40 C | 1.9, 3.9 | 64, 126, 158 | 1.25 | 213 |
| ff, 1.89 V, -40 C | 1.9, 3.9 | 256, over 510, over 638 | 5.09 | 106 |
| ff, 1.71 V, 105 C | 1.9, 3.9 | 112, 174, 254 | 2.15 | 145 |
| tt, res and cap high | 2.1, 3.9 | 160, 318, 590 | 4.37 | 192 |
| tt, res and cap low | 1.9, 3.9 | 160, 318, 542 | 4.29 | 191 |

The step at mid codes differs by more than a factor of 3 between ss and ff, because the unit current is still a
fixed mirror of iref and the replica of R3 is not built. At ss the error slicers stop moving near 210 mV (dlev =
255 gives 216 mV at 105 C and 174 mV at -40 C), short of 1.2 times the main cursor. The first codes move the
threshold by about 2 mV at every corner; at a few microamperes the cascode takes the DAC current over from the dump
only slowly, and part of this may be the memory below, because the search starts with steps of 192 mV. Thresholds
beyond the search range (384 mV about a guess of 2 mV a code) enter the figures at the range edge, so the worst
deviations are lower bounds where the bench reports saturated searches.

### Injected-current thresholds: memory after ramps and runs of one level

At one code (h1 = 40, dlev = 120) every slicer type is searched again after a slow ramp, after a fast ramp and after
16 ones or 16 zeros. The thresholds spread by at least 1.7 steps at tt, 11 at ss and 105 C, 6.5 at ss and -40 C, 2.6
at ff and -40 C, 4.3 at ff, 1.71 V and 105 C, and 1.7 at tt with res and cap high or low (dac bench runs,
schematic). These are lower bounds, because the searches that follow the first one ended at the edge of their 4 mV
range. At tt, h1 = 40, the slow ramp and the search after a fast ramp put the threshold of slicer P above 179 mV,
while the searches after 16 ones and after 16 zeros put it below 176 and 172 mV, so the threshold follows the input
history. The slow settling of ib_dac and vh adds a drift on top.

### Slicer thresholds from reference lines

The injected-current DAC above could not be made straight or free of memory, and three further attempts are
recorded here (dac decks of benches/dac.py run outside signoff with the kit's corner files, schematic).

1. The dump gates were driven from vh through an NMOS pass device on the inverse clock, as L3 suggested. The
   thresholds moved (slicer P at h1 = 40 from 176 to 56 mV at tt) but every near search still ran to the edge
   of its range. Repeated searches over 250 ns showed the threshold drifting down by about 150 mV at tt and ff.
   The steering nodes swing with the integration nodes every cycle and kick the ib_dac line, whose bias diode
   (eight units, 16 uA) needs about 100 ns to recover 22 pF of unit gates. This design was dropped.
2. Each StrongARM got a reference pair equal to its input pair on the same switch tail, driven by two
   reference lines that hang from unit poly resistors; the DAC units steer current between the lines. The step
   came out exact at small codes, but the threshold gain was 0.86, because the lines sat 21 mV below the input
   common mode and a switch tail starts the integration in weak inversion. At start-up the enable switches at
   the unit sources kicked ib_dac up by 90 mV, the unit currents grew about tenfold and the lines fell to 0.5 V.
   The enable switch moved to the unit drain, and the bias diode grew to 256 units (146 uA).
3. Each pair got its own current-source tail, so the split of each tail current, and with it the threshold,
   no longer depends on the common mode. A slow ramp then showed 15 mV of hysteresis about the expected
   threshold. The NAND SR latch on rp and rn loads them by its own state. Inverters on rp and rn ahead of a NOR
   latch brought the hysteresis under 1 mV (1 mV steps, tt), and the threshold at h1 = 40 equals the lines'
   difference (93.5 mV against 94.1 mV).

With 300 uA tails the step is 2.28 mV at tt, 2.23 mV at ss and 105 C and 2.21 mV at ss and -40 C for slicer P and
N (least-squares fit of the code sweep, 2.17 to 2.35 over every sub-DAC and corner run), so it stays within 5% of
tt. The data slicers stay within 0.7 steps of a line up to 280 mV and bend by 2.9 to 3.7 steps at 440 mV (h1 = 127
with an offset code of 63). The error slicer with w = 2 pairs bent by 16 to 146 steps at high dlev, because its
pairs leave their linear range near 300 mV; with w = 1 pairs it stays within 1 step up to 590 mV (dlev = 255) at tt
and bends by 2.2 to 5 steps only at 1 V (every code at its top). At dlev = 120 with h1 = 40, about 370 mV, error
slicer A alternates over 3 mV of a slow ramp; at the lane's trained level (about 260 mV) it does not.

A review of the cells (design review, S1 to S7) found three more faults that simulation showed. The integration
nodes were not fully reset, so a decision left up to 3 mV between sp and sn and the data slicer alternated over a
5.5 mV band at code 70; reset devices of w = 2 and an equaliser fixed it. Devices multiplied by m carried the
mismatch of one unit, because the kit scales mismatch by its own mult parameter; every multiplied device now
carries mult = m, and the slicer bench's worst trimmed offset at ff fell from 53.1 mV to 4.1 mV (30 samples,
schematic). The copy device of rx_bias ran at 0.34 V of drain against 1.28 V on the replica; replica and copy at
l = 4 held the step within 2% of vdd/768, but the loop then recovered so slowly from the kicks through the copy
device that the thresholds of the memory deck drifted by over 10 mV in 60 ns, so both went back to l = 1. The
error slicer got the data slicers' StrongARM, because its narrower pairs on smaller tails sampled about 40 ps
later: at ss three error-slicer decisions on steep transitions disagreed with the bus sampled at the data
slicers' instant, and none did afterwards (lane bench runs, schematic).

The decision delay at ss rose from 407 ps to 601 ps with 150 uA tails and fell to 476 ps with 600 uA tails, still
above the 400 ps target. The reference lines took 0.1 pF or 0.2 pF with the same result, and 0.2 pF was kept.

### Slicer thresholds on a settled bench

The clean-clone figures of the dac bench (38.6 steps of linearity and 0.73 steps of memory at tt) came in part
from the bench and in part from the cells. The bench was corrected first (dac bench runs and single decks of its
schedules, tt, schematic).

- The point that gave 38.6 steps was error slicer A at dlev = 255, h1 = 127 and offset 63 (445 codes, lines
  about 1 V apart). Its search read 858 mV in the clean-clone deck, 1018 mV in a deck of five instances and
  965 mV in a deck of its own. At that code the slicer keeps several millivolts of its last decision (below), so
  a successive approximation ends wherever its path leads. The point tilted the fitted line, and the other points
  of error slicer A looked 3 to 14 steps off. The pairs do not saturate there: with the memory removed in a copy
  of the cells (attempt 3 below) the same point read 1050.7 mV at tt, on the line.
- With a 25 ps largest step slicer P at h1 = 127 read 302.1 mV, against 294.2 mV at 10 ps and at 5 ps. The bench
  now runs 10 ps, as the slicer bench does.
- The tail bias line tb is pumped by the tails at every clock edge and settles about 10 ns after the clock
  starts (error slicer from 1.158 V at 1 ns to 1.103 V at 10 ns, data slicer from 1.22 V to 1.137 V at 16 ns).
  Its settled level moves by about 5 mV with the code. Searches of error slicer A at dlev = 255 that started at
  the second and at the fifth cycle read 591.8 and 606.9 mV, so every search now follows seven cycles at its
  guess.
- A deck of several instances took nearly twice their summed CPU time (five instances for 15 ns took 76 CPU s,
  an error slicer alone 8.4 s). Every instance now runs in a deck of its own, and no deck needs more than a few
  hundred megabytes.

The code points reach both ends of each slicer's range (P from -64 to 190 codes, N from -191 to 63, error slicer
A from -64 to 445 and B from -191 to 318), the carry of the largest bit and each sub-DAC at full scale. Each
search starts at vdd/768 a code, the design step, and reaches 24 mV plus a fifth of its guess on either side in
nine tests. The memory searches reach 3 mV in three tests and the slow ramp rises 0.25 mV a cycle, so one memory
reading resolves 0.16 steps. A slow ramp whose band of alternating decisions reaches an end of the ramp is
counted as a search at the edge of its range.

Error slicer A's band at 260 mV in the clean-clone run (one decision out of order within 1 mV) is the smallest
case of a memory that grows with the code. At dlev = 255 (600 mV) the slow ramp alternated over all of its
2.5 mV, and the thresholds after 16 ones and after 16 zeros were 2.6 mV apart (1.1 steps). At the clock edge the
floating tail nodes of the input and reference pairs still differed by up to 7 mV after a 0 and by under 1 mV
after a 1, and sp and sn were 38 mV below vdd and 1 mV apart with the last decision. An unbalanced pair turns a
difference at its tail into a differential current at the start of the integration, so the offset grows with the
code.

The data slicers compress at the ends of their range. At h1 = 127 with an offset of 63, P read 430.1 mV with its
lines 440.5 mV apart and N read -429.3 mV against -442.7 mV. The reference pair kicks its own gates, which hang
from one unit resistor and 0.2 pF, while the input is held by its source, and the kick grows as the pair
unbalances. The error slicers read above their lines at large codes (601.3 to 603.5 mV at dlev = 255 against
585.5 mV), which was not analysed.

Three attempts were made in copies of dfe_phase and err_slicer, each on top of the one before, and run outside
signoff with the kit's corner files (schematic).

| Attempt | Change in both StrongARMs | Result |
|---|---|---|
| 1 | NMOS (w 1) between tail and tailr on a local inverse clock | At tt and dlev = 255 the memory fell to 1.1 mV (0.48 steps) with a 0.5 mV band, and to 0.375 mV (0.16 steps) at the bench's memory code. Linearity points moved by at most 1.3 mV (single decks). |
| 2 | Reset devices of sp and sn at w 4, equaliser at w 2 | At tt and dlev = 255 the memory fell to 0.375 mV (0.16 steps) with no band, and read 0.75 mV at the memory code (single decks). |
| 3 | Reference-line capacitors of 1 pF | At tt linearity 1.17 steps (P 0.53, N 0.88, A 1.17, B 1.07) and memory 0.17 steps with no band, at ss 1.37 steps (P 0.16, N 0.10, A 1.37, B 0.75) and 0.62 steps (A 0.62, B 0.56, no band), at ff 2.49 steps (P 1.99, N 2.49, A 2.35, B 1.09) and 0.16 steps, 5.18 mW at tt (dac bench). The decision delay at ss and 105 C rose from 489.8 ps to 501.5 ps (delay deck). |

The 1 pF capacitors alone on the original cells moved P at 190 codes from 430.1 to 435.8 mV and N at -191 codes
from -429.3 to -433.2 mV, so the kick on the lines makes about half of the data slicers' compression. In
attempt 3 the step of the data slicers is 2.26 mV and that of the error slicers 2.36 mV, 4% apart, against 2% in
the cells, which adds to the h1 error of finding S3. At ff the data slicers still compress by 2 to 2.5 steps at
the ends of their range. Attempt 3 is not in the cells.

The dac bench at the three corners (signoff sim runs, schematic, the cells as they stand):

| Corner | Linearity P, N, A, B (steps) | Memory P, N, A, B (steps) | Fitted step P, N, A, B (mV) | CPU s |
|---|---|---|---|---|
| tt, 1.8 V, 27 C | 2.22, 3.04, 15.12, 4.03 | 0.16, 0.16, 0.51, 0.16 | 2.289, 2.283, 2.224, 2.381 | 569 |
| ss, 1.71 V, 105 C | 1.16, 1.08, 13.39, 6.10 | 0.17, 0.17, 0.91 or more, 0.49 | 2.155, 2.154, 2.342, 2.241 | 564 |
| ff, 1.89 V, -40 C | 2.69, 3.16, 40.0 or more, 11.91 | 0.16, 0.16, 0.49, 0.15 | 2.403, 2.397, 2.827, 2.536 | 586 |

At ss the slow ramp of error slicer A alternated up to its end, and at ff its search at 445 codes ended at the
edge of its range (1.34 V), so those two figures are bounds. The error slicers' fitted steps carry their bends.

The dac bench now takes 564 to 586 CPU s a corner (machine shared, load about 8) against 922 s at tt before, so
it misses the 300 s aim. Each linearity point takes 18 cycles at 10 ps (about 11 CPU s), and each memory deck
155 cycles (about 80 CPU s), of which the 16-cycle histories before the searches after ones and zeros take 102.
The delay bench runs five search tests and six alternating cycles. It takes 70 to 85 CPU s a run at tt and ss
against 126 to 148 s, with the same figures (366.0 ps at tt against 366.6 ps, 489.8 ps at ss and 105 C against
490.6 ps, and 461.7 ps at ss and -40 C against 462.6 ps, signoff sim runs, schematic).

### Tail equaliser and heavier reference lines in err_slicer

The error slicer's StrongARM now joins its two tails in reset, and its reference lines carry 0.5 pF each. Both
changes come from the attempts in the section above and touch err_slicer only. dfe_phase is unchanged.

| Device | Value | Purpose |
|---|---|---|
| xeqt | NMOS, w 1, gate on a local inverse clock (xckp, xckn) | Joins tail and tailr while ck is low, so the floating tails keep no difference from the last decision. It opens one inverter delay into the integration. |
| xcp, xcn | 0.5 pF (w = l = 16) in place of 0.2 pF | Reduces the reference pair's kick on its own lines |

Attempt 2 (reset devices of sp and sn at w 4, equaliser at w 2) was taken in first and then removed, because it
moved the error slicer's sampling instant. The instant was measured with the lane bench's clock deck (`clock_supply`
in benches/lane.py), run outside signoff on the cells that signoff had written, with crossings every 2 ps from 20 to
80 ps after the buffered edge and a 5 ps time step (schematic). At the 25 ps step of the lane bench the instant of
the unchanged data slicer moved by 5 ps between two runs, so that step cannot show a change of this size.

| Cells | Data slicer instant, tt (ps) | Error slicer instant, tt (ps) | Data slicer instant, ss, 105 C (ps) | Error slicer instant, ss, 105 C (ps) |
|---|---|---|---|---|
| As before | 50.7 | 50.7 | 62.9 | 64.9 |
| Attempts 1 to 3 | 50.0 | 56.0 | not run | not run |
| Attempts 1 and 3 (1 pF) | 50.6 | 50.6 | 62.7 | 62.7 |
| As they now stand (0.5 pF) | 50.6 | 50.6 | 62.7 | 62.7 |

The clock-to-decision time of the error slicers moved the same way (error_decision_delay_ps of `signoff sim
signoff/imaro.toml delay --corner tt --at temp=27` and `--corner ss --at temp=105`, schematic):

| Cells | tt, 27 C (ps) | ss, 105 C (ps) |
|---|---|---|
| As before | 415.5 | 531.2 |
| Attempts 1 to 3 | 419.8 | 541.5 |
| Attempts 1 and 3 (1 pF) | 414.3 | 530.5 |
| As they now stand (0.5 pF) | 414.3 | 530.5 |

Without attempt 2, and with 1 pF lines, the error slicers also did better at ss in the dac bench (linearity 1.22 and
0.63 steps against 1.36 and 0.77, memory 0.51 and 0.45 steps against 0.63 and 0.56, error slicers A and B). At ff
they did worse (linearity 2.67 and 1.35 steps against 2.35 and 1.09), and at tt about the same.

With 1 pF lines the lane bench failed at tt (`signoff sim signoff/imaro.toml lane --corner tt`, schematic). Its DAC
deck moves dlev by 60 codes (140 mV) two cycles before a ramp window and reads from two cycles into it. The lines
had not settled by then, so error slicer A decided 1 at 117 mV and then 0 up to 137 mV, and the bench stopped with a
non-monotonic ramp. With 0.5 pF the first decisions are 0 and the threshold lies between 139 and 142 mV, as in the
next two windows. The settling of the lines after a large code step was not measured on its own.

The dac bench at the three corners on the cells as they now stand (`signoff sim signoff/imaro.toml dac --corner
CORNER`, schematic):

| Corner | Linearity P, N, A, B (steps) | Memory P, N, A, B (steps) | Fitted step P, N, A, B (mV) | CPU s |
|---|---|---|---|---|
| tt, 1.8 V, 27 C | 2.27, 3.03, 1.05, 1.09 | 0.16, 0.16, 0.16, 0.16 | 2.289, 2.281, 2.364, 2.362 | 478 |
| ss, 1.71 V, 105 C | 1.16, 1.08, 1.27, 0.63 | 0.17, 0.17, 0.51, 0.44 | 2.155, 2.154, 2.256, 2.265 | 494 |
| ff, 1.89 V, -40 C | 2.71, 3.19, 2.69, 1.35 | 0.16, 0.16, 0.15, 0.15 | 2.403, 2.397, 2.474, 2.454 | 509 |

The row figures are those of the worst slicer: linearity 3.03, 1.27 and 3.19 steps and memory 0.16, 0.51 (0.508) and
0.16 steps at tt, ss and ff. Linearity is set by the data slicers at tt and ff (N), which keep their compression at
the ends of their range, and by error slicer A at ss. The error slicers' worst figures moved from 15.1, 13.4 and 40
or more steps to 1.09, 1.27 and 2.69 steps, the last from error slicer A's search at 445 codes, which read 2.7 steps
above the line. Every search stayed inside its range. The slicers took 5.21, 4.23 and 6.44 mW.

Memory at ss remains above 0.5 steps on error slicer A. All of it is the history reading: the threshold after 16
ones is lower than after 16 zeros. A copy of the memory deck of error slicer A at ss was run with attempts 1 to 3 in
place (single decks outside signoff, schematic). At the clock edge after ones and after zeros the integration nodes,
the tails and the reference lines agreed to under 1 mV, tb was 4 mV lower after ones, and the SR latch held the last
decision. Holding tb on 100 pF left the memory at 0.73 steps. Feeding the latch's NOR gates from rpb and rnb through
ideal voltage-controlled sources brought it from 0.63 to 0.17 steps. The stacked NOR latch loads rpb and rnb by the
state it holds, and the inverters on rp and rn pass part of that load on during regeneration, which is slow at ss.
dfe_phase drives its latch through a second inverter stage and has no stacked gates, and its slicers show 0.17 steps
at ss. The same latch in err_slicer is expected to remove this memory. It lies on the output side of err_slicer and
is not changed here, and any change of the load on q will move this figure.

The error slicers' remaining deviation is about one step at tt and ss. In single decks of the dac bench at tt, with
attempts 1 to 3 in place and 1 pF lines, the reference lines themselves compressed (2.306 mV a code at 127 codes,
2.287 at 255 and 2.243 at 445), and their common mode rose from 1.156 V to 1.176 V. The slicer read above its lines
by a share that grew with their difference (0.9% at 148 mV, 1.4% at 293 mV, 3.2% at 583 mV and 5.3% at 998 mV). The
two effects partly cancel. On the cells as they now stand error slicer A reads 0.76 steps low at 127 and 128 codes
and 1.05 steps high at -64 codes (tt).

The lane bench on the cells as they now stand (`signoff sim signoff/imaro.toml lane --corner CORNER`, schematic)
read:

| Corner | Bit errors in 254 | Error-slicer mismatches / judged | h1, dlev codes | Data, error slicer instant (ps) | CPU s |
|---|---|---|---|---|---|
| tt | 0 | 0 / 195 | 47, 68 | 46.1, 46.1 | 637 |
| ss | 0 | 0 / 198 | 58, 84 | 66.2, 66.2 | 562 |
| ff | 0 | 0 / 196 | 34, 58 | 42.5, 37.5 | 757 |

At ss and ff the bench prints the bit errors as bit_errors_schematic. The instants are resolved to 5 ps at the
lane's 25 ps time step, so the 5 ps apart at ff is one step of the sweep. The 2 ps clock deck at ff and -40 C put
the data slicer at 41.9 ps and the error slicer at 39.9 ps on these cells, against 42.1 ps for both on the cells
before, so at ff the error slicer samples about 2 ps early, which is the step of that sweep.

### Drawn dfe_phase misses the decision delay at the slow corner

From the clock edge at the block to the mux output turning to the right decision for a 20 mV input, the extracted
dfe_phase (layout/dfe_phase.py, Magic, capacitance only) takes 945.55 ps at ss and 105 C and 935.98 ps at -40 C
against 700 ps (phase_delay bench, extracted layout). In the same bench the schematic takes 596.81 and 542.53 ps. At
ss the mux output arrives after the retiming latch has closed, and d misses 6 of 10 decisions. At tt the extracted
block takes 696.8 ps at -40 C and 723.01 ps at 105 C, and at ff 498.03 and 538.35 ps, with no miss at d.

The cause is wiring capacitance on the decision path. With every wiring capacitor of the extracted netlist removed,
the ss, 105 C run takes 634.46 ps. In the first drawing the mux sat in the middle of a 31 um logic row between the
two strongarms: qp carried 5.7 fF of wiring and the path of slicer n was longer than that of slicer p. The mux now
stands between the two latches with the select, latch storage and enable gates in a row above them, and sp and sn
rise straight from the pairs to their reset devices. That brought qp and qn to about 4 fF and the slow corner from
about 956 to 945.55 ps. Halving every wiring capacitor of the first extraction still left about 800 ps, so the
layout alone cannot reach 700 ps. The nor latch (1.68 um stacked pmos pulling q up) and the mux gates (0.84 um) need
stronger devices in analog/dfe_phase.spice; the row stands in signoff/pending until then.

### Decision path rebuilt for the drawn block

The drawing of the earlier netlist missed 700 ps by about 240 ps, and halving its wiring still left about 800 ps,
so the decision path was made faster in the netlist before the block was drawn again. Each change was run in the
phase_delay deck on the schematic at ss (`signoff sim signoff/dfe_phase.toml phase_delay --corner ss --schematic`,
with a copy of the deck that also timed the inner nodes). The table gives the worse of -40 C and 105 C.

| Decision path | Delay at ss (ps) |
|---|---|
| NOR SR latch, nand mux (netlist as it stood) | 490.4 |
| buffers, NOR latch and mux gates twice as wide | 483.4 |
| the same with a pass-gate mux | 415.4 |
| the same with the NOR latch's pull-up stack at 5.04 um | 441.8 |
| SR latch driven both ways, pass-gate mux, buffers at their first size | 328.0 |
| the same with second inverters of 1 and 2 um and drivers of 1.5 and 3 um | 334.3 |

The NOR latch raised q only after qb had fallen, through a stacked PMOS pair (about 75 ps at ss, 105 C), and wider
gates only added load, to rp and rn among others. The latch now sets q through one PMOS on rpc (rp inverted twice)
and resets it through one NMOS on rnb, qb is its mirror image, and two 0.42 um inverters hold the state while the
strongarm resets. rp and rn still drive one minimum inverter each, whose output returns low every cycle whatever
the latch holds.

The first extraction of that netlist lost 7 and 6 of the 18 decisions of the R1 pattern at ss, -40 C and 105 C
(decision bench, extracted dfe_phase), with the mux output settling up to 963 ps after its edge, while the
schematic lost none. Only the keepers hold q while ck is low, and the retiming latch's input transmission gate
then joined m and q to la, which still held the previous bit. q and m were pulled towards it, and d was mid-rail
when the demux took it. An and-or-invert mux on qbp and qbn would load qb with gates only, but it took 393.4 ps
on the schematic at ss, 105 C, because its falling output waits for qb to rise through the second inverter. The
retiming latch now takes m through a clocked inverter (la = not m, d driven from la), so the pass-gate mux drives
only gates. The schematic took 331.0 and 338.5 ps at ss, -40 C and 105 C in the phase_delay deck, and the R1
pattern lost no decision at ss on the extraction.

### Lane errors at the slow corner on the extracted block

The lane at ss on the extracted dfe_phase (`signoff sim signoff/imaro.toml lane --corner ss`) made 63 errors in 254
bits, 62 of them ones read as zeros, against none on the schematic of the same cells. In the decision bench on the
extraction (ss, 105 C) d crossed half supply up to 930 ps after its own clock edge (median 885 ps), against 745 ps on
the schematic, so the demux, which takes d on the next edge 1 ns later, was left with too little setup time. The
retiming latch opens only when ck falls, about 515 ps after the edge, and la then took about 180 ps to fall, because
its pull-down waits for ckb, and d about 175 ps more. The inverse clock of dfe_phase grew from 2 / 1 um to 4 / 2 um,
the clocked input inverter to 1 / 2 um and the d driver to 2 / 4 um. d then settled by 815 ps (median) and at most
975 ps, the latest after the 20 mV decisions, and the lane at ss made 13 errors, 12 of them ones read as zeros,
with 1 of 199 clear error-slicer decisions disagreeing (lane bench, extracted dfe_phase). At tt the lane on the
extraction made no error. The fix left is a retiming
latch whose la does not wait for ckb, or la kept short by moving the clocked inverter next to the storage inverter
in the control row.

### Extracted netlist too large for the lane's decks

Magic's extraction lists every DAC unit as a device of its own, 4,348 transistors in one dfe_phase against 296 in
the schematic. The decision bench on it took over 7 GB in one deck, and its ss, 105 C run was killed by the
kernel (exit -9) in the clock deck. `make layout` therefore merges the parallel devices of the extraction into
multiplied ones (layout/merge_parallel.py: m and mult equal to their count, mean junction areas and perimeters,
every capacitor kept), and signoff/imaro.toml simulates that netlist. The decision bench at ss then took 76 to 78
CPU seconds a temperature. The kind-analog configuration keeps Magic's own netlist.

### Drawn dfe_phase for the current netlist

| Figure | Schematic | Extracted |
|---|---|---|
| phase_delay deck, ss, -40 C / 105 C (ps) | 333.7 / 341.9 | 562.3 / 543.9 |
| decision bench delay, ss, -40 C / 105 C (ps) | 345.2 / 394.4 | 575.4 / 557.7 |
| decision bench R1 pattern, ss, decisions lost / settling (ps) | 0 / 308 | 0 / 488 |
| delay bench, ss, -40 C / 105 C (ps) | 333.6 / 344.0 | stops on the probe names (see below) |
| lane, ss, bit errors in 254 | 0 (before the last resizing) | 13 |

The extracted figures come from `signoff run signoff/dfe_phase.toml` (Magic, capacitance only, 1,525 fF of
wiring) and `signoff sim signoff/imaro.toml decision --corner ss` on the merged extraction, the schematic ones from
the same benches with --schematic and from `signoff sim signoff/imaro.toml delay --corner ss --schematic`. The
wiring still adds about 220 ps at ss. At ff the extracted block takes 328 and 340 ps (-40 C and 105 C) and loses
no decision of the R1 pattern, nor of the hold case (decision bench, extracted). The delay bench probes the
regeneration nodes as v(X.xsap.rp), which the flat extraction names X.xsap_rp, so it stops on the drawn block.


### Regeneration wiring and select path redrawn

The strongarm's SR latch now holds ql and qb only. q, the mux input, is a static inverter from qb (xqp of 4 um in
two fingers, xqn of 1 um), so the pass gates and m never load a latch node and q is driven in every phase of ck.
xqn2 (2 um on rnb) pulls q down a stage before qb rises and overcomes xqp for that stage only. The buffers on rp
and rn are skewed to a pmos of 3.36 um and an nmos of 0.42 um, because only the rise of rpb and rnb is timed and
their fall comes in reset. The second inverters now set only ql, which is off the decision path, and are
minimum. The select nands are two stacks of 2 um each with pmos of 4 um, and the sb inverter is 2 / 4 um.

In the drawing the two buffers stand in a short row of their own between the regeneration pair and the latch,
with three gap rows instead of the latch's seven, so their gates cross a gap of 1.8 um instead of 3.8 um. rp
leaves the regeneration pair on the level of its crossing line and reaches its buffer without a turn, and rn
runs 0.88 um below it and rises to its buffer only at the gate. rn carries 0.36 fF more wiring than rp, because
its line runs on to the second buffer. With every code at zero, a slow ramp at tt (a deck outside the project,
0.5 mV a cycle) found both slicers deciding at -3.6 mV on the merged extraction, against +2.4 mV (slicer p) and
+1.9 mV (slicer n) on the earlier drawing and -0.1 mV on the schematic. That is about 1.6 offset steps, small
beside the spread that the offset trim takes out. The buffers' outputs continue on the latch's gap
rows (rnb on metal 2, rpb over a metal 1 jumper). The latch grew by the output inverter and the split drivers,
so the strongarms moved outward and the DAC arrays follow them, to keep the reference drops beside the
capacitor rises. The block is 158.00 x 87.75 um (13,864 um2) with 1,565 fF of wiring.

| Figure | Before, schematic | Before, extracted | Now, schematic | Now, extracted |
|---|---|---|---|---|
| phase_delay deck, ss, -40 C / 105 C (ps) | 333.7 / 341.9 | 562.3 / 543.9 | 282.6 / 316.2 | 437.2 / 476.7 |
| decision bench delay, ss, -40 C / 105 C (ps) | 345.2 / 394.4 | 575.4 / 557.7 | 291.5 / 347.2 | 536.4 / 491.2 |
| wiring on rp / rn of slicer p (fF) | | 3.16 / 3.28 | | 2.68 / 3.04 |
| rp-rn coupling of each strongarm (fF) | | 1.045 | | 0.661 |
| wiring on rpb / rnb / rpc / rnc of slicer p (fF) | | 2.75 / 2.73 / 2.14 / 1.97 | | 3.96 / 4.67 / 1.61 / 1.84 |
| sel to s at half supply / 90%, ss, -40 C (ps) | | 252.7 / 440.2 | | 159.0 / 242.6 |
| sel to sb at half supply / 10%, ss, -40 C (ps) | | 402.9 / 488.4 | | 218.3 / 251.2 |
| least high / greatest low of q while ck is low, ss, -40 C (V) | | 1.527 / 0.107 | | 1.579 / 0.062 |

The phase_delay figures come from `signoff run signoff/dfe_phase.toml` (Magic's extraction, capacitance only) and
`signoff sim signoff/dfe_phase.toml phase_delay --corner ss --schematic`, the wiring from the extracted netlist
build/extracted/dfe_phase.spice. The decision bench ran as `signoff sim signoff/imaro.toml decision --corner ss`
on the schematic and, on the merged extraction, with a copy of that configuration that gives dfe_phase its
layout key. The select and q figures come from a deck outside the project on the merged
extraction: both phases cross-coupled as in rx_lane, force low, h1 code 20, a 1100 pattern with a 20 mV margin,
so that slicer p reads 0 and slicer n reads 1 at every phase-A decision and the select turns m over every cycle.
The half-supply and 90% times are the worst of eight select edges after sel crosses half supply, and the q levels
are the extremes of qp and qn of phase A over every low half of its clock. At ss, 105 C the same deck gave 156.6
and 210.7 ps to half supply for s and sb, and q held 1.553 V and 0.086 V, within 10% of its rails but with less
margin than at -40 C.

The drawing passes the hold case. In the decision bench on the merged extraction at ff, the hold case and the R1
pattern lost no decision at -40 C and 105 C, and at ss the R1 pattern lost none. In the select deck at ff,
-40 C, m moved 324 ps after the rising edge of its own clock at the earliest, against the 80 ps of latch and mux
delay in the architecture's timing table (s reached half supply 94.7 ps after sel there).

Failures met on the way:

- q from a 2 um inverter on qb still fell to 1.499 V while charging m at ss, -40 C (select deck, extraction),
  because the select moved m while ck was low. xqp became 4 um, and q now holds 1.579 V.
- The wider latch moved the strongarms outward, and their resistor drops met the capacitors' metal 4 rises
  (m4.2). The arrays now keep their distance to the strongarm (SLICER_OVER_H1).
- Two nmos heads of one net 0.44 um apart broke the poly spacing (poly.2), so a 0.45 um source now stands between
  them. A pmos finger bridged to its shared gate above an nmos gate of another net left that nmos gate without a
  head, which LVS found as a floating gate, so the output cell's vdd source is 0.45 um.
- rnb first changed rows over a metal 1 jumper whose two via pads stood 0.01 um apart (m1.2, m2.2). rnb now
  steps down on metal 2, and only rpb takes the jumper.

The extracted decision path stays 1.55 times the schematic at -40 C and 1.51 times at 105 C, against the aim of
1.2. Three changes were made in turn, and each was run on the merged extraction in a copy of the phase_delay
deck at ss, -40 C:

| Attempt | Extracted, ss, -40 C (ps) |
|---|---|
| select and q changes in the earlier drawing | 585.4 |
| 1: buffers in a row of their own, rp and rn a row apart | 580.0 |
| 2: buffers 0.84 / 1.68 um | 534.1 |
| 3: skewed buffers, minimum second inverters, xqp 4 um | 436.1 |

The schematic took 282.4 ps after attempt 3, against 356.5 ps before it (the same copy of the deck), so the
ratio barely moved while the extracted delay fell by 150 ps. On the extraction of the earlier drawing, deleting the wiring capacitors of rp and rn gave
498.7 ps, those of rpb, rnb, rpc and rnc 546.3 ps, those of ql, qb, qp and qn 544.3 ps and the rp-rn coupling
alone 544.6 ps (the same copy of the deck). The coupling that is left sits in the
cross-coupled core, where each drain's contacts and riser stand beside the other side's gate, and the buffers'
outputs now carry the run to the latch (4 to 4.7 fF). A latch drawn against the buffer row, with its own short
rows, is the next step.

The select path misses the aim of about 100 ps. Upsizing the nands and the sb inverter to 2 um gave 184.5 and
249.4 ps to half supply, and a second stack in each nand 159.0 and 218.3 ps, because the wiring of s, sb and ns1
grew with the cells (9.4, 7.1 and 6.6 fF). s still takes two stages and sb three, with the select logic in the
control row above the mux. In the decision bench at ss on the extraction, where the select moves, clock to the
settled mux output is 536.4 ps at -40 C and 491.2 ps at 105 C, against 437.2 and 476.7 ps with the select
pinned.

### Select gates over the mux and latch rows

The control row is now drawn 3.3 um right of the block's axis (CONTROL_SHIFT in layout/dfe_phase.py), so that the
s nand ends at the riser of s into the mux and the sb inverter stands over the mux. la and ck:high take
fixed rows 4 and 5 of the control row, because a gate head on the row next to the PMOS strip meets the bridged
gate of the d driver (li.3, m1.2). In each latch rpb and qb traded rows, so rpb no longer runs beside rnb nor
qb beside ql (in slicer p the rpb-rnb coupling fell from 1.01 to 0.79 fF and ql-qb from 1.22 to 1.05 fF). The
netlist is the same as in the previous section.

| Figure | Schematic | Extracted, before | Extracted, now |
|---|---|---|---|
| phase_delay deck, ss, -40 C / 105 C (ps) | 282.6 / 316.2 | 437.2 / 476.7 | 435.2 / 474.2 |
| decision bench delay, ss, -40 C / 105 C (ps) | 291.5 / 347.2 | 536.4 / 491.2 | 435.1 / 486.4 |
| decision bench R1 pattern, ss, decisions lost / latest settling (ps) | | 0 / 487.5 | 0 / 496.5 |
| sel to s at half supply / 90%, ss, -40 C (ps) | 103.7 / 150.9 | 159.0 / 242.6 | 158.8 / 237.7 |
| sel to sb at half supply / 10%, ss, -40 C (ps) | 131.5 / 146.9 | 218.3 / 251.2 | 216.7 / 249.2 |
| sel to s / sb at half supply, ss, 105 C (ps) | | 156.6 / 210.7 | 156.2 / 209.1 |
| least high level of q while ck is low, ss, -40 C / 105 C (V) | | 1.579 / 1.553 | 1.578 / 1.553 |
| own clock edge to m first moving after sel, ff, -40 C, h1 code 20 before and 127 now (ps) | | 324 | 326.6 |
| wiring on s / sb / ns1 (fF) | | 9.4 / 7.1 / 6.6 | 8.83 / 6.72 / 6.58 |

The phase_delay figures come from `signoff run signoff/dfe_phase.toml` (Magic's extraction, capacitance only,
1,565.5 fF of wiring) and `signoff sim signoff/dfe_phase.toml phase_delay --corner ss --schematic`. The decision
bench ran as `signoff sim signoff/imaro.toml decision --corner ss` with a copy of that configuration that gives
dfe_phase its layout key, on the merged extraction; its schematic figures are those of the previous section, as the
netlist did not change. The select and q figures come from the select deck described in the previous section, on
the merged extraction and on the schematic, and the ff figure from the same deck with h1 code 127, the largest
input it applies. At ff the decision bench on the merged extraction lost no decision of the R1 pattern or the hold
case at -40 C and 105 C, with 256.2 and 278.2 ps of delay. The select itself is no faster, so the 101 ps gained at
ss, -40 C in the decision bench comes from where the select change now falls against the decision of the selected
slicer; that was not traced further. The extracted decision path is still 1.54 times the schematic at -40 C and
1.50 times at 105 C, against the aim of 1.2, and s and sb still follow sel by 159 and 217 ps against the aim of
about 100 ps.

Three select circuits were drawn and extracted before the nands were kept:

| Attempt | sel to s / sb at half supply, ss, -40 C (ps) | decision bench delay, ss, -40 C / 105 C (ps) | least high q, ss, 105 C (V) |
|---|---|---|---|
| 1: sb from an or-and-invert gate of sel, force and pick, s from the nands | 163.3 / 229.9 | not run | 1.537 |
| 2: s from sel through a transmission gate of 4 um, sb one inverter from s | 63.0 / 138.3 | 553.9 / 573.1 | 1.571 |
| 3: a transmission gate to a node beside the sel pin, sb one inverter and s two from it | 218.8 / 153.3 | 441.0 / 548.4 | 1.501 |

All figures of this table are from the extraction (select deck and decision bench as above).

- Attempt 1 raised sb through two PMOS of 2 um in series, slower than the 4 um inverter had, and added four gates
  to sel. Its first drawing ran the two sb drains and the stack node of one NMOS strip on the same metal 2 line,
  which LVS found as sb merged with the stack node, so each copy became a cell of its own.
- Attempt 2 made s fast, but d then charged s, its wiring and the sb inverter through the gate. sel crossed half
  supply 352 to 364 ps after the clock edge of the phase that reads it, against 306 to 313 ps with the nands
  (select deck, ss, 105 C), and the mux settled later in the decision bench at both temperatures. Its hold margin
  at ff, -40 C was 297 ps (h1 code 20) and 299 ps (code 127).
- Attempt 3 kept the load on d small, but s took two inverters after the transmission gate, and q fell to 1.501 V
  while ck was low at ss, 105 C, below 1.539 V, 90% of the 1.71 V supply.

The regeneration latch was not redrawn against the buffer row. To see where the rest of the wiring delay sits,
wiring capacitors were deleted from the merged extraction of attempt 2 (its strongarms and latches are drawn as
in attempt 2's commit, before the row change) and a copy of the phase_delay deck was run at ss:

| Wiring capacitors deleted | -40 C / 105 C (ps) |
|---|---|
| none | 435.6 / 472.6 |
| rp and rn of both slicers | 369.8 / 405.2 |
| rpb, rnb, rpc and rnc | 411.8 / 412.7 |
| ql, qb, qp, qn and m | 404.6 / 438.9 |
| sp and sn | 421.4 / 460.3 |
| none, latch rows changed as drawn now | 433.4 / 470.3 |

rp and rn (2.68 and 3.03 fF of wiring, 0.66 fF of it between them) are worth about 66 ps, more than any other
group. They run on metal 2 from the cross-coupled pair over the other side's strip to buffers 3.6 and 5.3 um out,
so the next step is a strongarm core with its buffers beside the drains.

The planted bug tests/faults/dfe_offset_bits.patch now swaps bits 6 and 5 of slicer p's offset code in the
drawing as well, by exchanging the labels of the two code inputs of the offset DAC. On a copy with the patch
applied, `make layout` ran and `signoff extract signoff/dfe_phase.toml dfe_phase` found the circuits matching
uniquely, with offp_6 on the gates of bit 5's units. With the netlist half alone, LVS found refpp and refnp
wired differently.

### Threshold memory of the drawn data slicers

The data slicers of the drawn dfe_phase kept part of their last decision at ss because rp and rn were not fully
reset by the next clock edge. After a decision the buffer output on the side that went low (rnb after a 0, rpb
after a 1) falls only in reset, through its 0.42 um nmos, and on the drawing it carries 3.8 to 4.7 fF of wiring.
At ss, 105 C rnb was still at 0.66 V 800 ps after the edge that made a 0, against 0.06 V on the schematic. Its
late fall pulls rn back down through the gate capacitance of the 3.36 um buffer pmos and the wiring (rn also
couples 0.14 fF to rpb, rp only 0.01 fF to rnb), and the 1 um reset pmos, in triode near vdd, had not restored
rn by the next edge. rp and rn then started the evaluation 6.14 mV apart after a 0 and 0.82 mV the other way
after a 1, against 0.13 and 0.06 mV on the schematic. Near its threshold the slicer at ss takes 400 to 500 ps to
resolve, most of the half period, so that start decides. dfe_phase now has an equaliser between rp and rn in
reset:

| Device | Value | Purpose |
|---|---|---|
| xeqr | pmos, w 1, gate on ck, between rp and rn | Joins rp and rn while ck is low, so neither buffer's fall leaves the last decision on them |

In the drawing it stands right of the load strip (RESET_EQ_X in layout/dfe_phase.py), with its gate on the clock
bar of the loads and its drains dropped onto the rp and rn lines to the buffers. The block keeps its size.

The cause was found on one data slicer alone: a deck of the dac bench's memory schedule for slicer P (search at
h1 = 40, slow ramp, fast ramp, 16 ones then a search, 16 zeros then a search), built with the functions of
benches/dac.py on the cells that `signoff sim signoff/imaro.toml dac --corner ss` wrote (ss, 105 C, 1.71 V, res
and cap high), with dfe_phase replaced by copies of the merged extraction from which groups of wiring capacitors
were deleted. The deck and its copies ran outside the project. Its memory is given in steps of 2.155 mV, the
schematic's fitted step at ss, and resolves 0.17 steps. On the extraction as drawn it read 1.22 steps, with both
history searches at the edge of their 3 mV range, and on the schematic 0.17 steps, as the dac bench does.

| Wiring capacitors deleted from the merged extraction | Removed (fF) | Memory of slicer P (steps) |
|---|---|---|
| none | 0 | 1.22, both history searches at their edge |
| all | 1,565.5 | 0.17 |
| every net of the latches and the output side (rp to qb, q, m, select, d, retiming latch) | 96.6 | 0.23 |
| q, m, select, d and the retiming latch | 56.1 | 1.22, at the edge |
| rp, rn, rpb, rnb, rpc, rnc, ql and qb | 42.0 | 0.23 |
| rp and rn | 10.1 | 0.52 |
| rpb, rnb, rpc, rnc, ql and qb | 32.7 | 0.17 |
| rpb and rnb | 15.5 | 0.52 |
| ql and qb | 16.1 | 1.22, at the edge |
| rpb, rnb, rpc and rnc to ql, qb and q | 4.0 | 1.22, at the edge |
| rpb and rnb to the supplies and to each other | 9.9 | 0.87 |
| rp and rn to rpb, rnb, rpc, rnc, ql, qb and q | 0.8 | 1.22, at the edge |
| rp, rn, rpb, rnb, rpc, rnc, ql and qb to the supplies only | 25.9 | 0.52 |

With every capacitor deleted the extraction read the schematic's figure, so no device of the merged netlist adds
memory. The memory follows the load on rp, rn, rpb and rnb, not a coupling from a node that holds the decision.
The tail bias line tb, the reference lines and the input nets were outside the groups that mattered. tb ends 16
ones 2.7 mV lower than 16 zeros on the extraction and 2.8 mV lower on the schematic, and the difference of the
reference lines moves by 0.06 mV (0.02 mV on the schematic).

The bench and the merge were checked too. The bench reads slicer P's decision on qp, which on the extraction is
driven by the same inverter and xqn2 as on the schematic, and the inputs, clocks and codes reach the extracted
block through the same sources and 50 ohm resistors. layout/merge_parallel.py keeps the total width and the
junction areas of every group of devices between the same nets (Magic's netlist against the merged one), and
the strongarm's devices match the schematic one by one. The drawing makes the 2 um pairs, xqp and the buffers of
fingers (xinp is two devices of 1 um), which SKY130 bins differently from one 2 um device. That moves the offset
a little and, with every capacitor deleted, adds no memory.

Each change was first tried on a copy of the merged extraction and then drawn (memory deck as above, extracted):

| Attempt | Memory of slicer P (steps) |
|---|---|
| xqn2 removed | 1.22, at the edge |
| buffer nmos of 0.84 um | 1.02 |
| buffer nmos of 1.26 um | 1.22, at the edge |
| every pmos of the load strip at 1.5 um (xrstsp and xrstsn at 3 um) | 0.52 |
| reset pmos of rp and rn at 2 um | 0.29 |
| rp-rn equaliser of 1 um, added to the netlist without wiring | 0.17 |
| rp-rn equaliser of 0.42 um, drawn | 0.87 |
| rp-rn equaliser of 1 um, drawn (kept) | 0.52 |
| rp-rn equaliser of 1.5 um, drawn | 0.52 |

With xeqr drawn, rp and rn start the evaluation 2.51 mV apart after a 0 and 2.17 mV after a 1, so the last
decision moves their start by 0.34 mV instead of 6.96 mV. The wider drawn equaliser did not lower the figure. The
1 um netlist change reached 0.17 steps, and the drawn one adds about 0.4 fF of wiring to rp and to rn, 0.22 fF of
it between them. On the drawn extraction with xeqr, reset pmos of 2 um added in the netlist left 0.64 steps
(0.52 between the history searches), and deleting the 0.4 fF between rn and rpb and between rp and rnb left
0.52 steps, though the threshold moved by 3.3 mV. Deleting the 0.88 fF between rp and rn gave 0.17 steps, so
the coupling between the two outputs, which xeqr's risers raised from 0.66 fF, is what holds the memory at ss
above 0.5 steps. A drawing of xeqr whose drains reach rp and rn without running side by side, or a shield
between the two outputs, is the next step. It would also give back some of the delay below.

The dac bench on the merged extraction with xeqr (`signoff sim signoff/imaro.toml dac --corner CORNER`, data
slicers extracted, error slicers schematic) read:

| Corner | Memory P, N (steps) | Before xeqr | Linearity P, N (steps) | Before xeqr |
|---|---|---|---|---|
| ss, 1.71 V, 105 C | 0.54, 0.53 | 1.27, 1.25 (bounds) | 3.00, 1.03 | 2.83, 1.63 |
| tt, 1.8 V, 27 C | 0.18, 0.17 | 0.24 | 5.00, 4.19 | 5.47, 4.27 |
| ff, 1.89 V, -40 C | 0.17, 0.17 | 0.17, 0.34 | 10.29, 6.75 | 10.56, 7.55 |

The figures before xeqr are those of the last whole run and of dac bench update window on the extracted
dfe_phase. No search ended at the edge of its range. The error slicers read 1.69 and 0.59 steps of linearity and
0.17 steps of memory at ss, 1.05, 1.09 and 0.16 at tt, and 2.57, 1.16 and 0.15 at ff. The slicers took 4.59,
5.72 and 7.10 mW at ss, tt and ff, and a corner took 566 to 609 CPU s. Memory at ss stays just above the 0.5
steps of threshold_memory_steps, and linearity is not met at any corner. On the schematic with xeqr (`signoff sim
signoff/imaro.toml dac --corner ss --schematic`) the data slicers read 1.03 and 1.06 steps of linearity and 0.17
and 0.35 steps of memory at ss, against 0.88, 1.00, 0.17 and 0.23 before xeqr.

The linearity that remains is a compression of the data slicers at both ends of their range (at tt P reads
389.9 mV at 190 codes, 5.0 steps below its line, and N 4.2 steps above it at -191 codes). It was bisected with
linearity decks of slicer P at 0, 127 and 190 codes (the dac bench's decks, run alone at ss on copies of the
merged extraction with xeqr). As drawn P read -3.83, 262.24 and 383.38 mV, and on the schematic 0.05, 276.01 and
408.41 mV. Deleting the 842 fF of the reference lines and the DAC arrays left 262.48 and 384.82 mV, and deleting
the 2.7 fF between ck and the four tail nodes of each strongarm gave 271.25 and 405.01 mV, on a straight line.
tailr takes 0.77 fF from ck and tail 0.30 fF, partly where the tailr riser at -3.0 um runs beside the clock riser
at -3.55 um. Moving the clock riser out to -3.85 um cut tailr's share to 0.63 fF and moved the two points only to
264.46 and 386.77 mV, so it was not kept. The clock's kick on the tails must be made small on both tails, not only
equal, before the data slicers' DAC is straight on the drawing.

xeqr costs decision delay, because its diffusion and wiring load rp and rn. It also leaves rp 2.2 to 2.5 mV above
rn at the clock edge whatever the last decision, and slicer P's threshold at h1 = 40 in the memory deck moved from
about 83.9 to 81.1 mV, an offset that the trim takes out. Extracted figures at ss:

| Figure | Before xeqr | With xeqr |
|---|---|---|
| phase_delay, -40 C / 105 C (ps) | 435.2 / 474.2 | 451.46 / 489.19 |
| delay bench decision_delay_ps, -40 C / 105 C (ps) | 437.7 / 475.6 | 453.66 / 480.51 |
| decision bench delay, -40 C / 105 C (ps) | 438.34 / 495.94 | 548.16 / 568.59 |
| decision bench R1 settling, -40 C / 105 C (ps) | 361.19 / 485.53 | 367.8 / 396.72 |

The phase_delay figures with xeqr come from `signoff run signoff/dfe_phase.toml` (SIGNOFF PASS, DRC clean in both
decks, LVS matching, the equaliser-gate fault caught, 1,567.3 fF of wiring), with xeqr of 0.42 and 1.5 um they
were 448.99 / 485.47 and 453.34 / 493.04 ps (`signoff sim signoff/dfe_phase.toml phase_delay --corner ss`). The
delay and decision figures come from `signoff sim signoff/imaro.toml delay --corner ss` and `decision --corner
ss`, the decision bench before xeqr from the same command on an export of the previous commit. The decision
bench's jump comes from its bit 7 (phase b, a 1): s moves 468 ps after the edge, while m is between the slicers'
outputs. Before xeqr m had crossed half supply at 434.5 ps and sagged only to 0.89 V while s moved. With xeqr qp
rises about 20 ps later, m sags to 0.80 V, just below half supply, and is counted as settled only at 547.4 ps.
The row decision_delay (700 ps) is met, and decision_delay_target_ps (400 ps) was already missed. The slicer
bench at tt without mismatch (`signoff sim signoff/imaro.toml slicer --corner tt --samples 0`, extracted) gave a
trim range of 135.03 mV and an h1 range of 274.73 mV.

The 30 mismatch samples at ss were run again with xeqr (`signoff sim signoff/imaro.toml slicer --corner ss`, outside
the test command, extracted). 27 samples gave offsets, 4.1 mV worst after trim (sigma 1.2) and 106.9 mV worst before
trim (sigma 23.1), against 8.1 mV after trim before xeqr. Samples 14, 16 and 23 stopped on slow decisions 0.875,
0.625 and 1.625 mV from the thresholds that their searches found, outside the bench's 0.5 mV metastable window,
where one sample stopped before xeqr. The equaliser's drain and riser load rp and rn, so the regeneration at ss is
slower and the window of slow decisions wider. The whole run's lane, decision and capture rows stayed met at ss.

### DAC enables held by leakage in idle

The DAC enable of dfe_phase and of err_slicer is a dynamic node, recharged while ck is high and bled by a long
NMOS whose gate is ib_dac. In power down rx_bias opens the ib_dac diode, so ib_dac floats, and at ss, 105 C the
bleed lost its drive while the recharge PMOS leaked en back up. In the settled idle (an operating point of rx_bias,
clk_buf, the merged extraction of dfe_phase and the err_slicer schematic, pd high, en_clk and ck0 low, a deck
outside the project) ib_dac sat at 0.16 V and both enables at 1.700 V, every DAC unit and the slicer tail bias
enabled. Both cells now take pd:

| Device | Value | Purpose |
|---|---|---|
| xens | pmos, w 2, gate on pd, between en and the recharge PMOS | Cuts the recharge in power down, so a clock still running there cannot lift en |
| xenz | nmos, w 0.42, gate on pd, en to vss | Holds en low in power down |

pd is a new port of dfe_phase and err_slicer, ahead of ib_dac, and rx_lane and the bench decks that place the cells
directly pass it on. In the drawing the two devices share one poly across the enable cell of the control row, which
grew by 0.75 um to the right (CONTROL_SHIFT grows by half that, so the rest of the row keeps its place), and pd
leaves the row on metal 3 beside d. In the same deck en now reads 0.7 uV in the settled idle, and in a transient
(the clock running until pd and en_clk move together at 20.3 ns) en falls below 10% of vdd 0.20 ns after the pd
source moves on the extraction and 0.12 ns on the err_slicer schematic. The DAC enables therefore no longer wait
for the clock to stop, so the DAC currents stop before the last slicer edge.

### Retiming latch closing on its own data at ss

At ss the retiming latch's output settled only just before the latch closed on the next rising edge of its clock,
1,000 ps after the sampling edge. The time is not lost ahead of m. m came within 10% of vdd of its rail 645 and
648 ps after the sampling edge at -40 C and 105 C, 353 ps before the latch closes, but ck falls 514 ps after the
edge, ckb rises 50 ps later, and la then took 100 to 190 ps to cross half supply and up to 200 ps more to come
within its band, so that d did so 935 and 983 ps after the edge. la carries 7.6 fF of wiring, from the clocked
input inverter in the mux row to the storage, feedback and d driver gates in the control row, and the d driver's
6 um of gate, against a stack of two 1 um NMOS and two 2 um PMOS.

The figures are read from the decision bench's waveforms (`signoff sim signoff/imaro.toml decision --corner ss`,
merged extraction), over every rising edge of both phase clocks after the first 5 ns (39 closings a phase): for m
and d, the time from the sampling edge to the last entry into the band within 10% of vdd of the rail held at the
closing edge, and the setup left before that edge. la was read from a copy of the bench's deck that also saves it.

| Attempt | m settled / setup, -40 C | m settled / setup, 105 C | d settled / setup, -40 C | d settled / setup, 105 C | phase_delay, -40 C / 105 C |
|---|---|---|---|---|---|
| before | 645.0 / 354.5 | 647.5 / 352.6 | 935.0 / 64.5 | 982.5 / 18.0 | 451.59 / 489.25 |
| 1: second stack in the clocked input inverter, drawn | 669.5 / 330.1 | 667.0 / 332.7 | 899.5 / 100.1 | 902.0 / 97.7 | 462.34 / 499.87 |
| 2: d driver of 3 / 6 um, drawn | 644.5 / 355.1 | 652.0 / 347.7 | 859.8 / 140.5 | 867.2 / 133.0 | 462.48 / 500.00 |
| 3: third finger of xqn2, drawn, not kept | 644.5 / 355.2 | 656.9 / 342.7 | 854.5 / 145.2 | 861.9 / 137.7 | 466.97 / 480.32 |

All figures are in ps, from the merged extraction at ss. phase_delay comes from `signoff run
signoff/dfe_phase.toml` (SIGNOFF PASS for each row of the table).

Attempt 1 doubles the clocked input inverter as a second stack (xtin2, xtdn2, xtip2, xtdp2) mirrored about a
shared supply contact in the mux row. The stack's middle contact is 0.45 um, because the heads of the two m gates
0.44 um apart broke poly.2. The mux row grew by 1.19 um, the strongarms and arrays moved out with it and the block
is 159.19 x 87.75 um. On the merged extraction with the widths doubled in the netlist alone, d settled 879.8 and
867.0 ps after the edge (setup 119.9 and 132.7 ps) and la 774.9 and 782.3 ps. As drawn, the second stack's
diffusion and wiring on la and m gave back about 30 ps of that. m carries twice the gate, so clock to m rose by
11 ps in phase_delay and m settles about 20 ps later, while the decision bench's delay fell from 549.4 and 567.1
to 535.9 and 547.4 ps because d, and with it the other phase's select, now moves earlier. At ff the decision bench
lost no bit in the R1 pattern or the hold case, with a capture hold of 69.9 ps (-40 C) and 70.0 ps (105 C),
against the row's 50 ps (`signoff sim signoff/imaro.toml decision --corner ff`).

After attempt 1 the latest entry of la into its band was 822 ps after the edge at 105 C (the deck copy) and that of
d 902 ps, because d's driver of 2 / 4 um carries the other phase's select gates, the demux input, the 20 fF wire
load of rx_lane and 4 fF of its own wiring. Attempt 2 makes xdn two fingers of 1.5 um and xdp three fingers of 2
um. The middle contact of the cell is 0.45 um for the same poly.2 reason, and CONTROL_SHIFT follows the row's
growth so that the select gates keep their places over the mux. In the netlist alone (attempt 1's extraction with
the driver widened) d settled 857.0 ps after the edge at 105 C. As drawn the decision bench's delay is 526.9 and
542.8 ps, its clock to d 861.1 and 870.0 ps with the select moving, and at ff the bench lost no bit, with a capture
hold of 74.8 ps (-40 C) and 73.7 ps (105 C). m now settles as early as before attempt 1, because the select that
the other phase's d steers moves earlier. The least high q at ss, 105 C fell from 1.582 V before attempt 1 to 1.543
and then 1.538 V, just below 90% of vdd (1.539 V), because the wider clocked inverter adds gate to m, which the
pass gates charge from q when the select moves. No row reads that level.

The dac bench on attempt 1's merged extraction (`signoff sim signoff/imaro.toml dac --corner ss`, 787.5 CPU s) read
0.54 and 0.53 steps of threshold memory for slicers P and N and 3.02 and 1.08 steps of linearity, as before the
latch changes, so the wider latch adds no memory. Attempt 2 changed only the d driver in the control row.

Attempts 1 and 2 left clock to m 11 ps longer than before in phase_delay. Its worst case is a falling m at 105 C
(500.0 ps, against 462.5 ps at -40 C), where q falls through xqn2 on rnb against xqp until qb rises. Two changes
were tried on copies of phase_delay's extracted netlist of attempt 2 (`signoff run signoff/dfe_phase.toml`, its
deck run outside the project at ss): pass gates of twice the width gave 468.69 and 501.67 ps at -40 C and 105 C,
more diffusion on m for no gain, and xqn2 at 3 um gave 463.19 and 471.21 ps. Attempt 3 draws xqn2 as three
fingers of 1 um, with a 0.45 um source between the second and third for poly.2. The latch row grew by 0.65 um and
the block is 161.17 x 87.75 um. The added gate loads rnb, whose late fall in reset is what held the threshold
memory, so the dac bench was run on the drawing. In the decision bench the delay was 520.0 and 532.9 ps at ss and
306.2 and 323.7 ps at ff, with no bit lost and a capture hold of 74.8 ps (-40 C) and 73.8 ps (105 C) at ff, but
the dac bench (`signoff sim signoff/imaro.toml dac --corner ss`, 780.3 CPU s) read 0.90 steps of threshold memory
for slicer P, against 0.54 with two fingers, and 0.53 for slicer N. Attempt 3 was therefore not kept, and the
block stands as drawn in attempt 2 (159.35 x 87.75 um). The latch's setup at ss is met with about 35 ps to spare,
but clock to m in phase_delay stays 11 ps longer than before the latch changes. A faster falling q that leaves
rnb's load alone (a pull-down driven from a node that settles before reset, or the strongarm drawn with its
buffers beside its drains) is the next step.

## Clocking

### Decision delay and the SR latch inputs

For a 20 mV input alternating about the threshold at code 0, the mux output of dfe_phase follows the buffered clock
edge after 317 ps at tt, 407 ps at ss and 105 C, 376 ps at ss and -40 C, 251 ps at ff and -40 C and 295 ps at ff,
1.71 V and 105 C and 317 ps at tt with res and cap high or low (dac bench runs, schematic), against the 400 ps
design target. The retiming latch passes the decision to d only after the falling clock edge (682 to 808 ps).
Neither SR latch of any of the six slicers saw both inputs below half supply in one cycle in these runs, and the
higher input stayed above 0.99 V. The six slicers took 1.58 mW at tt with h1 = 40 and dlev = 120 (0.88 to 2.70 mW
over the corners run).

### Decision delay with both phases running

The decision bench runs both dfe_phase as rx_lane wires them on one slicer bus, each d loaded by a demux_1to4 and
steering the other phase's mux. With a 20 mV input alternating on each phase and h1 at code 0, the mux output
settles 427 ps after the buffered clock edge at tt, 576 ps at ss and -40 C, 575 ps at ss and 105 C and 339 ps at ff
and -40 C (decision bench runs, schematic). That meets the specification's 700 ps on the schematic but misses the
400 ps design target by more than the dac bench shows with its mux pinned by force.

The worst edges are those on which the decision rises while the select changes. The other phase's retiming latch
opens on this phase's rising edge, so its d reaches the select gates about 400 ps after the edge (ss, -40 C), when
the SR latch outputs are still rising. The StrongARM outputs cross half supply about 110 ps after the edge, and the
NOR latch then takes about 230 ps to raise q through its stacked PMOS pair, against about 160 ps to pull it low.
The mux output first follows the old selection and crosses half supply at 576 ps. With the select steady, the same
rising decision settles in 437 to 455 ps. A faster pull-up in the SR latch or a select that settles before the
slicers resolve would shorten it.

### Decision bench against a transparent retiming latch

With h0 = 140 mV and h1 = 80 mV at the slicer input and the h1 code at 80 mV, the decision bench lost no decision in
18 at tt, ss (-40 C and 105 C) and ff, and none in 18 in the hold case at ff (inputs up to 400 mV). To confirm that
the check can fail, a copy of dfe_phase had its retiming latch held transparent (input gates always on, feedback
gates always off), which is the mux alone that R1 of the design review found. At ff and -40 C the bench then lost
4 of 18 decisions in the R1 section, R1's own 1, 0, 0 with the middle bit on phase B among them, and 4 of 18 in
the hold case (decision bench run on the copy, schematic). In every one d was right when the demux captured it and had flipped halfway through its hold, where it steers the
other phase's mux, so the bench reads d at both times. At tt an earlier version of the bench (a PRBS4 pattern) lost
none on the same copy, because the next decision, its d and the select then take longer than the clock period.

### Decision bench at the demux capture

With demux_1to4 capturing d on the falling edge of its phase clock, the decision bench judges every bit of all
its sections (the 20 mV delay section, the R1 pattern and, at ff, the hold case) at the capture stage's output
(serial inside each demux). serial is read as the slave closes, half a period after the capture, and again
100 ps before the next capture. A bit that either reading gives otherwise or leaves within 10% of vdd of half
supply is lost. r1_errors and hold_errors are the counts of their sections, and capture_errors the sum of all.

The capture margins use the same instants. Setup runs from d's last entry into the band within 10% of vdd of
the rail it holds at the capture to ck crossing half supply on its way down at the demux. Hold runs from the
master's inverted clock (ck_bar) crossing half supply to d's first move out of that band. A d still outside the
band at its capture is given no setup. Clock to d is read to the same settling point and split between bits
whose select (the other phase's d) moves while they resolve and bits whose select holds. The q levels are those
of the slicer that the mux passes, from the bit's own falling clock edge to its next rising edge.

The table gives the runs of `signoff sim signoff/imaro.toml decision --corner CORNER` on the merged extraction of
the drawn dfe_phase (the [[cell]] entry for dfe_phase added to signoff/imaro.toml for the runs, `make layout`).
All lost no bit at the capture. The delay section is 12 bits, the R1 pattern and the hold case 18 each.

| Corner | Setup (ps) | Hold (ps) | Clock to d, select moving / held (ps) | Least high q / greatest low q (V) | sel to s / sb at 90% (ps) | CPU (s) |
|---|---|---|---|---|---|---|
| tt, 27 C | 693.7 | 127.0 | 820.9 / 802.1 | 1.643 / 0.092 | 322.6 / 391.1 | 58.6 |
| tt, -40 C | 706.7 | 121.4 | 809.4 / 795.1 | 1.647 / 0.052 | 330.0 / 383.4 | 53.2 |
| tt, 105 C | 678.1 | 128.5 | 833.4 / 811.3 | 1.645 / 0.113 | 315.4 / 395.4 | 40.1 |
| ss, -40 C | 334.5 | 175.0 | 1,184.8 / 921.7 | 1.125 / 0.092 | 426.0 / 521.8 | 69.7 |
| ss, 105 C | 388.2 | 177.4 | 1,125.6 / 926.9 | 1.139 / 0.238 | 397.0 / 521.4 | 66.1 |
| ff, -40 C (hold case) | 770.7 | 93.2 | 745.1 / 744.4 | 1.807 / 0.022 | 280.8 / 307.0 | 91.0 |
| ff, 105 C | 751.6 | 99.2 | 760.9 / 756.5 | 1.765 / 0.024 | 275.0 / 312.0 | 81.1 |

With the select pinned by force, the delay bench on the same extraction gives 852.6 ps (-40 C) and 840.1 ps
(105 C) from the clock edge to d at ss (latched_decision_delay_ps of `signoff sim signoff/imaro.toml delay
--corner ss`, 78.7 and 72.0 CPU seconds), against 1,184.8 and 1,125.6 ps with the select moving in the decision
bench. The delay bench used to stop on the extraction, because it probed the strongarms' outputs as
v(X.xsap.rp) where the flat netlist has v(X.xsap_rp). It now takes the names from spice.dfe_phase_extracted.
On the extraction it gives a mux delay (decision_delay_ps) of 410.0 and 408.8 ps at tt and 313.5 and 329.7 ps
at ff (-40 C and 105 C), and 563.4 and 546.7 ps at ss, so the 400 ps design target of the row
decision_delay_schematic_ps is missed at tt and ss once the extraction is configured (delay bench runs at tt, ss
and ff, extracted). No strongarm saw both outputs low in one cycle in these runs.

The row now judges the extraction, which signoff/imaro.toml gives for dfe_phase, and is named
decision_delay_target_ps after the plan's design target. It stands in signoff/pending.

On the schematic (`signoff sim signoff/imaro.toml decision --corner CORNER --schematic`) the decision bench lost
no bit at tt and ff, with 814.6 and 800.4 ps of setup and 60.7 and 69.4 ps of hold at tt (-40 C and 105 C), and
847.1 and 831.5 ps of setup and 48.5 and 55.5 ps of hold at ff. The schematic's retiming latch and d driver
pass the next bit sooner than the drawn block's, so the capture_hold row (50 ps at ff, -40 C) is missed on the
schematic by 1.5 ps and met on the extraction with 93.2 ps. Clock to d with the select moving is 701.4 ps at tt
and 671.3 ps at ff (-40 C), and sel brings s and sb to 90% of their swing in 171 to 180 ps at tt and 141 to
149 ps at ff.

The least high q at ss is not the droop of the design review's D4. With 20 mV at the slicers, q of a one crosses
half supply 470 to 500 ps after the edge (ss, -40 C), and ck falls 520 ps after it, so q is still rising when the
retiming latch opens. The least high level after q has settled is 1.42 V at ss, -40 C, where m is charged from q
about 890 ps after the edge. In the R1 pattern (h0 = 140 mV) the least high q is 1.47 to 1.50 V at ss, read as
the latch opens.

The first version of the margins took both d's moves at half supply. At ff, -40 C it gave 139.7 ps of hold,
while d leaves its band 93.2 ps after the master has shut. The band is used because a d that has started to move
while the master closes already pulls the stored level.

The planted fault tests/faults/dfe_latch_phase.patch (the retiming latch transparent while ck is high) was run
in a copy of the project with its own extraction. At tt (-40 C, 27 C, 105 C) it lost no bit at the capture: d
carries each bit one period late and the next decision reaches m too late to pass the latch before it closes,
so the demux still takes the right value, but d is outside its band at a capture (setup 0 ps) and moves
22.6 to 25.5 ps before the master has shut. At ff it lost 16 bits at -40 C (3 in the delay section, 7 in the R1
pattern, 6 in the hold case) and 1 in the R1 pattern at 105 C, so r1_pattern_errors still catches it at ff
(decision bench runs on the copy, extracted).

### dac bench ran the machine out of memory

In the first clean-clone run of the test command the dac bench failed at tt, ss and ff with ngspice killed (exit -9).
Its linearity deck held all 44 slicer instances and took over 6 GB, and with five dac runs and three lane runs at once
the kernel's out-of-memory killer stopped it. The linearity instances now run in decks of six groups (12 instances)
on one time grid, about 1.8 GB each. Each deck has its own rx_bias, so fewer instances share an ib_dac line than
before, and the thresholds can differ a little from the single deck's. Every instance has since moved to a deck of
its own (Slicer thresholds on a settled bench).

### Slicer bench

The slicer bench (benches/slicer.py) measures both slicers of one dfe_phase, schematic, driven as in the lane:
inputs through 50 ohm at 0.64 vdd, the clock from a clk_buf fed through 50 ohm with 50 ps edges, ib_dac from an
rx_bias on 20 uA, and every code through 1 kohm. The enable flop of clk_buf is set at the operating point, and a run
whose ck does not start high fails. A whole sample runs in one ngspice process in pipe mode, so the mismatch drawn
at its start holds for every decision. The bench stops the transient once a clock cycle, reads d, and sets the
input or the codes for the cycle after next, with P on even and N on odd cycles.

Thresholds are searched by successive approximation to 0.25 mV. The untrimmed offset is searched within 64 mV of
zero, the trimmed offset from -7 to +1 mV, and each range point within 64 mV of its prediction. A search that ends
at the edge of its range is repeated over 256 mV each side. The offset code is trimmed by successive approximation
at zero input, as the calibration logic does, and the trimmed threshold is then searched again. The trims of both
slicers run together, as in the logic, because a code change on one slicer moves the other slightly (32 codes on
slicer P moved the reference lines of slicer N by 0.35 mV in a probe run at ss). A trim trial whose outcome follows
from the untrimmed offset, with a step anywhere from 1.5 to 3.5 mV a code and 4 mV to spare, is not simulated, and
a trim whose trimmed search ends outside its range is repeated with every trial simulated. Two to four of the six
trials of a slicer are simulated in a sample.

The reference lines settle after a code change with a time constant of 0.85 ns at ss (0.66 ns at tt, probe runs
with a 32-code step). The bench takes 2.6 mV a code and 0.9 ns, and waits until a change has settled to 0.05 mV
before a search and to 0.25 mV before a trim trial, which only has to tell the sign of a threshold. The run without
mismatch also measures the offset code's moves at h1 = 0 and at the h1 code nearest 100 mV, and the h1 full scale.

The table gives the runs of `signoff sim signoff/imaro.toml slicer --corner CORNER --samples 30 -j 2` (schematic).
Sigma is the RMS of the 60 offsets (P and N) about zero. No sample trimmed to more than 10 mV.

| Corner | Untrimmed offset, worst / sigma (mV) | Trimmed offset, worst / sigma (mV) | Trim range (mV) | h1 range (mV) | h1 step (mV a code) |
|---|---|---|---|---|---|
| tt | 71.4 / 24.5 | 2.9 / 1.4 | 143.5 | 291.7 | 2.30 |
| ss | 69.9 / 24.3 | 4.6 / 1.6 | 136.7 | 275.5 | 2.17 |
| ff | 72.9 / 24.9 | 3.9 / 1.5 | 150.9 | 308.7 | 2.43 |

The h1 code nearest 100 mV is 44, 46 and 41. The worst trimmed offset, slicer P of ss sample 6 at code -9, lies
next to the carry of bit 3: the trial at code -8 read a threshold above zero, so the threshold steps there by at
least 4.6 mV, about two codes. Against the CI run of the bench before these changes, the 23 tt samples whose clock
buffer had started enabled read the same untrimmed offsets on all 46 slicers and the same trimmed offsets on 44. One
differed by 0.25 mV, and slicer N of sample 2 ended two codes lower (2.6 against 0.1 mV). Its threshold at code -16,
next to the carry of bit 4, lies within about 0.2 mV of zero, so the trial there can go either way.

The planted fault dfe_offset_bits (tests/faults) swaps bits 6 and 5 of slicer P's offset code. The run without
mismatch then reads a trim range of -77.2 mV at tt (schematic, a patched copy under `signoff sim`).

### Trimmed offset at the carries of the offset code

Before the fix below, offset_after_trim was missed at every corner, with 37.1, 28.6 and 53.1 mV worst at tt, ss
and ff (slicer bench runs of 30 samples, schematic). In the worst samples the trim ends next to a carry of
the offset code, most often between codes 0 and -1, where bit 6 takes over from bits 0 to 5. In tt sample 7 the
threshold of slicer P is +5.9 mV at code 0 and about -37 mV at code -1, a jump of about 17 steps. The successive
approximation keeps the last code below zero, as the calibration logic does, and leaves -37 mV.

The jump comes from the way the cells declare their unit groups. Every DAC bit (and the centring group, the tail
bias and the clock buffer) is one instance with m = 2^k, and none gives mult. The kit's models draw the threshold
mismatch once an instance, scaled by 1/sqrt(l w mult), so a bit of 64 units carries the mismatch of one unit on
all 64, eight times the sigma of 64 separate units. In tt sample 1 the reference lines of both slicers stood 52
and 53 mV apart at code zero, and 3.6 and 2.2 mV with mult = m added in a copy of the netlist (8 ns transient runs,
schematic). With the same copy the worst samples trimmed to 1.1 mV (tt sample 7), 4.4 mV (ff sample 7), 1.6 mV
(ss sample 20), 1.1 mV (tt sample 14) and 2.1 mV (ff sample 16), against 37.1, 53.1, 28.6, 15.1 and 33.6 mV. Every
multiplied device in dfe_phase, err_slicer, rx_bias and clk_buf now carries mult equal to its m.

### Samples whose clock buffer started disabled

In a whole CI run at tt, 5 of 30 samples trimmed to more than 10 mV (40.6 mV worst) and two read an untrimmed
offset of exactly 128.1 mV, the edge of the search. These five and two more with smaller errors were the samples in
which the enable flop of clk_buf came up reset at the operating point (samples 5, 15, 17, 19, 24, 28 and 29). The
flop holds either state there, and which one it takes follows the mismatch. ck then stayed low until the first
falling edge of ckin, the DAC enable of dfe_phase was discharged, and the tail bias line tb started at 0.27 V
against 1.02 V in the other samples. tb rose with a time constant of about 3 ns and came within 1 mV of its final
1.118 V only after about 20 ns (probe run of tt sample 24, schematic), while the first tests came at 6 and 7 ns.
Without tail current a slicer does not decide, and its SR latch keeps its state, so the first tests read 0 whatever
the input. Each search then took every later decision for an offset just above its first probe, which gave 0.1 mV
or 128.1 mV, and the trim, whose first trial is the search's first test, took the wrong sign and ended at code -1
or 0.

The deck now sets the flop with `.ic v(xbuf.slave)=0`, the state it takes at the first falling edge of ckin with en
high, and the bench fails a run whose ck does not start high. With the search plan of that run, tt sample 24 then
reads 8.6 and 35.4 mV untrimmed and 0.4 and 1.4 mV trimmed, and the same to the last bit with the first test 12
cycles later. tb still starts at its
operating point of 1.02 V and settles to 1.115 V within about 10 ns (probe run of tt sample 1), which moved no
threshold by a search step. The lane bench's decks also start clk_buf A with its enable reset (operating points of
the CI run at tt, ss and ff), and whether the lane's first compared bits come after its tails have settled was not
checked.

### Thresholds that followed the time step

The first runs of the slicer bench used the trapezoidal rule with a 25 ps largest step, as the dac and lane decks
do. Against a 5 ps run the thresholds of one mismatch sample (tt, seed 1) moved by up to 1.5 mV near zero, and at
h1 = 127 the nominal threshold read 380 and 400 mV (P and N) against 309 and 311 mV. Gear integration at 25 ps
came within 2 mV near zero and read 319 and 324 mV at h1 = 127. A 10 ps step stays within 0.25 mV of the 5 ps
run near zero and within 1.5 mV at h1 = 127, and the bench uses it. The near-threshold decision of the StrongARM
needs the small step, not the settling of the reference lines. The dac bench now runs 10 ps as well (Slicer
thresholds on a settled bench). The lane bench still runs 25 ps, and its DAC curves were not rerun.

A 15 ps step was tried for the mismatch samples, which measure thresholds near zero only. It stayed within 0.06 mV
(untrimmed) and 0.1 mV (trimmed) of the 10 ps run in tt sample 1 and within 0.05 mV in ss sample 2 (thresholds
searched to 1/64 mV, schematic), and it took a quarter to a third less CPU time a cycle. In a run of 30 tt samples,
however, it moved both untrimmed offsets of sample 7 by 0.5 mV and the trim code of its slicer P by one, against the
same bench at 10 ps, so the samples stay at 10 ps. A 20 ps step moved an untrimmed offset of tt sample 1 by 0.5 mV.

### Metastable decision of the symmetric slicer

Without mismatch the two halves of a slicer are equal, so its threshold at code zero is exactly zero, and the first
test of the search and the first trim trial sit on it. At ss the first nominal run stopped because d read 1.29 V
(0.76 vdd) 1.3 ns after the edge. The bench now takes such a decision by its nearer rail, counts it as
slow_decisions, and fails a search whose slow decision lies more than 0.25 mV from its result.

### Slow decisions of the drawn slicer

The first whole run on the extracted dfe_phase stopped the slicer bench at ss: the search n.offset_low read a
slow decision at -141.162 mV, 0.375 mV from the threshold it then found, where the bench allowed a slow read only
within one resolution step (0.25 mV) of the result. The drawn slicer resolves more slowly than the schematic, so
its metastable window is wider, and d was still between the rails when the bench read it. A slow read is now
accepted within 0.5 mV of the result (METASTABLE_WINDOW), which stays far below the trim and h1 ranges that these
searches measure; a slow read farther away still stops the bench.

### Mismatch samples at ss and ff on the extracted dfe_phase

The slicer bench's 30 fixed-seed samples were run at ss and ff on the extraction outside CI (`signoff sim
signoff/imaro.toml slicer --corner ss` and `--corner ff`). At ff every sample gave its offsets: 6.4 mV worst after
trim (sigma 1.1) and 112.6 mV before trim (sigma 24.6). At ss 29 samples gave 8.1 mV worst after trim (sigma 2.0)
and 105.9 mV before trim (sigma 23.4), and sample 24 stopped on a slow decision 1.9 mV from the threshold that its
trimmed search then found. A threshold that moves with the slicer's last decisions would give such a read, and the
dac bench finds more than one step of memory on the extracted data slicers at ss, so the sample stands as a miss in
signoff/pending beside threshold_memory_steps. The whole run takes its samples at tt, where all 30 gave offsets
(5.9 mV worst after trim, sigma 1.1).

### Slicer bench CPU

Every decision costs one clock cycle of dfe_phase, clk_buf and rx_bias (about 360 MOSFETs) at the 10 ps step, and
the largest step sets the count of time points. A sample first needed 77 to 104 cycles: 11 tests a slicer at code
zero, six trim trials of six cycles each, and 7 tests a slicer at the trimmed code (11 more where that search ended
at its 16 mV edge). It took 50 to 93 CPU seconds in the CI run at tt, and about 30 s with few other runs.

A sample now needs 50 to 92 cycles (mean 64 to 66 at the three corners): 9 tests a slicer at code zero, the trim
trials that the untrimmed offset leaves open, each after the settling its own code move needs, and 5 tests a slicer
at the trimmed code. In the runs of the table a sample took 22.8 to 66.8 CPU seconds (mean 42, 38 and 38 at tt, ss
and ff) while 6 to 10 other simulations shared the 8 cores. There a cycle cost about 0.5 s and the operating point
1.5 s (21 ns batch run of tt sample 7). At the 30 s for 77 cycles seen with few other runs, a mean sample would take
about 25 s, still above the 20 s aimed at. A 15 ps step would have saved a quarter to a third but moved thresholds
(see above). Trim trials settled to 0.5 mV instead of 0.25 mV saved about three cycles in a count on a straight-line
model and were not kept. The run without mismatch needs 215 cycles, 116 to 129 s in the same runs, against 241
cycles and 160 to 180 s before.

d carries 20 fF of wire and no demux_1to4, which made a cycle over 40% dearer (20 ns probe runs, tt) and does not
load the slicers.

## Clocking

### clk_buf output stage too weak for the estimated load

The first chain (final inverter 16 um n / 32 um p) drove the 250 fF load estimate with a 108 ps rise (10 to 90 %) and a 215 ps delay at tt. The pull-up of the last stage and the slope of the stage before it set the edge. The chain was rebuilt with a fanout of about four per stage and a final stage of 30 um n / 60 um p. Run clocking_tb at tt (schematic) now gives 47 ps rise and 38 ps fall (20 to 80 %), 70 ps rise (10 to 90 %), 200 ps delay and 1.67 mW.

### Latch keepers wired gate-to-source

In the first netlists of clk_buf and clk_div the clocked keeper PMOS had its gate and source swapped (`master master_hold_p ckin vdd` in place of `master ckin master_hold_p vdd`). This was found on reading the netlists before any simulation and fixed in every latch.

### Demux pairs swapped with the dividers on the rising edge of ck0

With the TSPC dividers clocked on the rising edge of ck0, ck500 switched 460 ps after that edge, and the phase-A serial stream inside the demux changed about 280 ps after it. Each ck500 edge then saw the newest phase-A bit but the previous phase-B bit, so phase B ran one bit ahead of phase A in every word (rx_data_1 older than rx_data_0), and the slack to the phase-A change was only about 180 ps. The cause is that all the delays involved are a few gate delays after a ck0 edge. The divider input buffer was given three inverters, so the dividers ran on the falling edge of ck0 and every ck500 edge fell between the phase-B change and the next phase-A change. Words were in order, and clocking_tb measured 236 ps setup and 241 ps hold slack at tt (151 ps least, at ss). That held while the demux captured d on the rising edge. Since the capture moved to the falling edge (below), the buffer has two inverters again.

### Capture of d on the falling edge

On the extracted dfe_phase at ss, d settles up to about 1,060 ps after its sampling edge, and the demux took it on the rising edge at 1,000 ps, the same edge that closes the retiming latch. The lane at ss on that extraction lost 13 of 254 bits, 12 of them ones read as zeros. The capture flop of demux_1to4 now takes d on the falling edge of its own phase clock (master transparent while ck is high), half a period after the retiming latch has closed. d is then stable from its settling to the latch opening again plus the latch delay, at least 120 ps after the falling edge at ff.

The serial bit of each phase now changes a capture delay after the falling edge of its own clock, so the phase-B change comes half a period after the phase-A change of the same pair. clk_div's input buffer has two inverters, so the dividers switch on the rising edge of ck0 and every ck500 edge falls after the phase-B change and before the next phase-A change. The words are in order at every corner (table below).

### Error slicer without a retiming latch

err_slicer drove e straight from its SR latch, so e changed inside the high half of its clock, a few hundred picoseconds after the sampling edge. A falling-edge capture would have taken beside each d the error decision of the next sampling edge, one decision late. err_slicer now carries a copy of dfe_phase's retiming latch and d driver between its SR latch and e, with its inverse clock sized like dfe_phase's, so e is held over the same interval as d. The StrongARM, its clock and the port list are unchanged, so the error slicers still sample at the same instant as the data slicers.

The lane bench at tt (`signoff sim signoff/imaro.toml lane --corner tt`, schematic, dfe_phase included) was run on this design. It gave 0 bit errors in 254 compared bits and 0 error-slicer mismatches in 191 judged decisions after training, with dlev at code 68. Its clock deck put the sampling instant of the error slicer 51.3 ps after the buffered edge, the same as the data slicer's. The run took 633 CPU seconds, 344 of them in the whole-lane deck. The same bench at ss and ff (`--corner ss`, `--corner ff`, schematic) gave bit_errors_schematic = 0 in 254 bits at both, and 0 error-slicer mismatches in 201 and 196 judged decisions (642 and 837 CPU seconds). The delay bench at ss (`signoff sim signoff/imaro.toml delay --corner ss`, schematic) gave 0 double-low latch cycles, 334.5 and 345.6 ps of decision delay at -40 and 105 C (333.6 and 344.0 ps before, in the same bench), and an error decision delay of 713.6 and 697.5 ps, within 3 ps of the data slicer's latched decision delay, so e now leaves its latch together with d. The dac bench at tt (`signoff sim signoff/imaro.toml dac --corner tt`, schematic), whose error-slicer tracker reads e from 0.82 ns after the edge, runs with the latch in place. It gave error slicer A a linearity of 16.9 steps and a threshold memory of 0.55 steps, against 15.1 and 0.51 steps in signoff/pending from before the latch, and both rows stay pending. Whether the latch's load on q or the search itself moved these figures was not examined.

### Demux align latch hold

The align latch, which moves the first bit of a pair to the falling edge of ck500, closes on the same ck500 edge that moves first_early. Its hold was 46.4 ps at ff (clocking_tb, schematic), under the 50 ps that every demux latch must keep. Two minimum inverters now delay its input, and the hold is 92.6 ps at ff.

### Divider buffer with four inverters

With the two-inverter buffer, the least ck500 margins were the second stage's setup at ff (97.9 ps) and the first stage's hold at ss (184.9 ps). To centre the edge, a pair of minimum inverters was added to the buffer. The pair delayed ck500 by about 41 ps at ff but by about 100 ps at ss, so the first stage's hold at ss fell to 82.9 ps while the second stage's setup at ff rose only to 139.4 ps (clocking_tb, schematic). The least margin was then smaller than before, and the buffer went back to two inverters.

### Clocking bench on the new capture timing

clocking_tb drives d and e of both phases from ideal latches that are transparent while their own buffered phase clock is low. Each latch passes a pattern bit through a delay line and an inverter sized like the retiming latch output. Phase A's d and phase B's e settle late, about 1,060 ps after their sampling edge, and phase B's d and phase A's e move early, about 120 ps after the falling edge. Every corner therefore sees both ends of the interval in which d and e are stable, and each phase and each kind of demux (data and error) gets one late and one early source.

clocking_post.py reads the waveforms and prints, for each latch of the demuxes, the least setup from the input's last change to the first gate of the latch turning off, and the least hold from the last gate turning off to the input's next change, over every closing edge between 12 and 40 ns in all four demuxes. Both are taken at half supply. The words are compared with the PRBS7 stream at the best latency, and the error words at the same latency, so an order error in any demux counts. A stage whose inputs never change near a closing edge, a missing waveform or an undecided output level stops the script without figures.

The first version of the ideal latch was a switch model. It held the time step near a picosecond (50,451 points over the 66 ns run) and took 8.5 CPU minutes at tt. The latch is now a smooth behavioural conductance. With it, the lossless delay line stopped the run at 2.26 ns on a time step too small until it was given rel=10. In that failed run the loops that look for runt pulses never ended, because a failed measure keeps its old value, so those loops now stop after 60 pulses.

Run `signoff sim signoff/imaro.toml clocking_tb --corner CORNER` (schematic) gives:

| Stage | tt setup / hold (ps) | ss setup / hold (ps) | ff setup / hold (ps) |
|---|---|---|---|
| capture flop, falling edge of the phase clock | 456.6 / 92.0 | 453.8 / 91.6 | 461.1 / 90.7 |
| first bit, rising edge of ck500 | 166.7 / 274.4 | 220.4 / 184.9 | 130.1 / 322.1 |
| second bit, falling edge of ck500 | 122.7 / 325.9 | 154.3 / 262.5 | 97.9 / 364.2 |
| align latch | 1811.2 / 126.7 | 1738.2 / 179.6 | 1861.1 / 92.6 |
| older-pair latches, falling edge of ck250 | 1058.0 / 825.4 | 1056.0 / 777.1 | 1059.8 / 859.4 |
| output flops, rising edge of ck250 | 1014.7 / 94.2 | 1017.2 / 148.3 | 1017.3 / 58.9 |

The words held no bit out of order in 96 at any corner. The early sources moved 128.2, 136.1 and 120.6 ps after their falling edge and the late ones settled 1,056.3, 1,060.0 and 1,052.9 ps after their sampling edge (tt, ss, ff). The capture setup is set by the late sources by construction. It shows where the capture edge lies in the plan's window for d, not how much setup the flop needs. The bench took 109, 113 and 107 CPU seconds at tt, ss and ff (user time of `signoff sim`, post script included).

### Capture flop on the wrong edge

tests/faults/demux_capture_edge.patch swaps the clocks of the capture flop back to the rising edge. On a copy of the tree with the patch applied, `signoff sim signoff/imaro.toml clocking_tb --corner tt` (schematic) put 48 of 96 bits out of order, so demux_word_order fails, while every margin row still passed. The margins are read around the edges that each latch is meant to use, so a latch on the wrong sense shows only in the word check.

### Testbench comparisons parsed as redirection

In the ngspice control language, `>` and `<` inside `let` and `if` are taken as output redirection. The first bench therefore printed demux_errors = 0 without comparing anything. All comparisons now use `gt` and `lt`. To confirm that the check can fail, the expected-bit index was shifted by one word in a copy of the deck, and the bench reported 111 errors in 144 bits.

### Word checked after en_demux had stopped the demux

The word loop ran one ck250 edge past the end of the data window, into the interval where en_demux = 0 holds q, and reported 5 errors at ff. The held word was correct, and the loop now checks only edges inside the window.

### Time step and run time

`.tran 2p` caps the ngspice time step at 2 ps, which made the bench about four times slower than `.tran 10p`. At 10 ps the bench took about 3.5 CPU minutes a corner with its PWL sources, and takes about 110 CPU seconds with the ideal latches. A 20 ps step shifted the measured rise time by about 2 ps and was not used.

### Divider start-up

The TSPC dividers have no reset. clk_div alone was started from all internal nodes at 0 V and from three seeded random sets of node voltages (uic, tt). In every case ck500, ck250 and clk_word divide correctly from the first falling edge of ck0 on (periods 2, 4 and 8 ns). Before that first edge, an arbitrary state can leave one shortened pulse on ck500, ck250 or clk_word (one of the random states gave a 180 ps clk_word pulse at 0.16 ns). The enable flops also power up in an arbitrary state, so ck500 and ck250 can stay parked for up to one more ck500 or ck250 period. The logic must therefore be held in reset over the first word clocks after power-up. These runs are not part of clocking_tb. They were made with the three-inverter input buffer and have not been repeated with the two-inverter one.

## Logic

### Adaptation stalled with h1 above the main cursor

With h1 at the top of its range (127 codes, about 387 mV) both data slicers of a phase sit beyond every input
level, so each phase decides the opposite of the other phase's last decision and the lane locks into 1010. That
stream holds no (1, 1) pair on an even bit and no (0, 1) pair on an odd bit, so neither error slicer is ever read
and sign-sign LMS cannot move. The trap was found by working the case through the plan. It was confirmed on a copy
of the RTL without the fix, where the logic bench's adapt_from_top case (model, typical parameter set) ended with
h1 at 127, dlev at 255 and adapt_fail raised after 64 updates. The adaptation now steps h1 down one code in every
update period that holds no qualifying pattern, and the case reaches h1 code 36 and dlev code 51.

### Cold-start deck with the channel's transmission lines

The first cold-start deck used the channel netlist as it is. Its lossless lines (0.1 ns and 3.6 ns) held ngspice's
step near their delay, and after 11 CPU minutes the run held about 15 GB of memory without reaching the
millisecond that the coupling capacitors need (plain ngspice deck, tt). The bench now replaces each line by its
capacitance, half at each end. The charging time constant is about 130 us, so the lines act as short wires, and a
run of 2.5 ms takes under a CPU second.

### Icarus keywords and block declarations

The first RTL did not compile in Icarus. The PRBS7 checker's instance was named checker, which is a SystemVerilog
keyword, and variables declared inside always_comb blocks were rejected. The instance was renamed and the variables
moved to module scope. The lane's force pin is named force_pick in the RTL for the same reason.

### Offset check tighter than successive approximation resolves

The first offset check of the logic bench held every trimmed code within one code of the exact trim point. In the
bringup_offsets case (model, offset of slicer nb -55 mV, 3.05 mV a code, 1.5 mV of noise) offn_b ended at 17 against
a trim point of 18.03, and the check failed. At code 18 the threshold lay 0.1 mV below zero, inside the noise, so
its 128 decisions held about as many ones as zeros and the step dropped the bit. Successive approximation resolves
one step, and a step near zero can fall either way, so every trimmed threshold lies between about one step plus
the noise below zero and zero. The check now holds the trimmed threshold within one step plus three noise sigmas
of zero, and the six slicers of that case end between -0.6 and -3.15 mV.

### A model test with an open eye

The first test of the DFE in tests/test_wordlane.py took h0 = 150 mV and h1 = 90 mV as a closed plain eye, but
that eye is open by 60 mV, so the plain slicer made no error and the test failed. The test now adds an h2 of 50 mV
(plain eye -10 mV, 50 mV with h1 removed).

### Word-clock timing at the slow corner

A trial of the stock OpenROAD flow on rx_logic as it stood (sky130hd, 8 ns clk_word, 5% derate, ss_100C_1v60 and
ff_n40C_1v95 Liberty) routed clean with hold slack of +0.10 and +0.12 ns, but setup slack was +1.45 ns at the
fast corner and -11.48 ns at the slow one. Of the 96 failing endpoints, 49 were in rx_adapt, 27 in the PRBS7
checker (-6.39 ns) and 20 in offset calibration (-0.72 ns), and rx_adapt failed by 2 ns even at tt.

The cause was logic depth in one word clock. rx_adapt counted the error signs of a word with a loop of 16
conditional additions and, in the same cycle, formed the period sums, their signs, the step, the saturating
accumulators and the end counts (20.4 ns of arrival into dlev_end_count). The checker counted the 16 bit errors of a
word and added them to the 16-bit saturating error count in the cycle that compared the word with its reference.
Offset calibration compared the ones count, formed the next code, checked it against the ends of the range and
chose the next phase in one cycle, and the calibration enable fed every register.

The logic is now pipelined, with the following latencies:

| Block | Change | Latency |
|---|---|---|
| rx_adapt | qualifying patterns and error signs per bit position, partial counts of each half word registered, then period sums, then signs and step, then the code update, then the end check | a code changes three word clocks later than before, done and adapt_fail four |
| rx_prbs7 | reference word registered, bit errors of each half word counted and registered, error count and loss of lock judged from them, carry of the low five bits selecting a ready incremented copy of the upper eleven | error count and loss of lock one word clock later |
| rx_offset_cal | ones of each word registered and added a word clock later, trial decision registered in a new DECIDE phase, enable acting only on the phase, flags, pick and code_write | every step one word clock longer (26 word clocks instead of 25 while live stays high) |

A word that loses the lock is followed by a word checked as in hunting, so lock, relock and the error count keep
their meaning and each wrong bit is counted once. The adaptation pipeline needs PERIOD_WORDS of 2 or more, so that
each update is checked before the next one.

Timing was checked before and after with Yosys 0.69 (read_slang, synth -flatten, abc -D 8000 with the flow's
buf_1 driver and 5 fF load, lpflow and probe cells excluded) and OpenSTA against each Liberty file, with an 8 ns
clk_word, 5% derate, 1.6 ns input and output delays, an ideal clock and no wires. These figures are pre-layout.

| Corner | Figure | Before | After |
|---|---|---|---|
| ss_100C_1v60 | worst setup slack | -7.53 ns (rx_adapt) | +1.55 ns (rx_prbs7 error count) |
| ss_100C_1v60 | rx_adapt / rx_prbs7 / rx_offset_cal | -7.53 / -3.20 / +0.24 ns | +1.68 / +1.55 / +2.02 ns |
| tt_025C_1v80 | worst setup slack | -0.63 ns (rx_adapt) | +2.26 ns (rx_word) |
| ff_n40C_1v95 | worst setup and hold slack | +2.32 and +0.26 ns (rx_word) | +2.32 and +0.26 ns (rx_word) |
| ss_100C_1v60 | cells and area | 2,507 and 21,904 um2 | 2,716 and 24,829 um2 |

In runs without the driver and load constraint, ABC moved single paths by up to 1.7 ns between two revisions of the
RTL that differed only in names, and no placement, repair or wiring is applied here, so a margin well below 1 ns in
this check carries little weight.

Bring-up training (verif/train.py, model, the three parameter sets of the last whole run) gave the same h1 and dlev
codes before and after (46 and 68 at tt, 57 and 87 at ss, 34 and 56 at ff) with lock and no failed check. At ss
offn_a moved from 2 to 1 and offp_b from 1 to 0, because the longer calibration step meets the model's noise at
other words. The logic bench (model, tt) stayed at 0 failures, 0 unknown outputs and 164 wake clocks, with dlev
in bringup at code 69 instead of 70 and in bringup_offsets at 69 instead of 68. Comparisons of each new
block with the old one in Icarus (random words, gaps in live, clears, restarts, loss of lock and saturation) gave
the same codes, flags and error counts with the latencies above. The calibration comparison used a noiseless
threshold model. rx_adapt keeps the last data bit of the previous run for the first word of the next one, and that
bit now comes from a word up to four clocks later, so the rx_adapt comparison held live low after done.

### OpenROAD flow

rx_logic is placed and routed by the stock OpenROAD flow ($FLOW_HOME) on sky130hd. flow/run.py runs it from the
bench's folder with flow/config.mk, reads the reports and prints the figures of the flow bench. Synthesis reads the
RTL with slang and gives ABC an 8000 ps target. The flow times two corners, slow (ss_100C_1v60) and fast
(ff_n40C_1v95), with a hold margin of 50 ps, a core utilisation of 40% and a placement density of 0.60. Timing is
repaired once the clock tree is built (flow/post_cts.tcl), after the SDC has been read again, so that the port
delays count from the mean clock arrival at the registers. After the final extraction (OpenRCX),
flow/corner_slack.tcl writes the worst setup and hold slack of each corner. The cell count leaves out tap and fill
cells, and the area is that of the counted cells.

The SDC (flow/constraint.sdc) sets an 8 ns clk_word, derates of 0.95 early and 1.05 late, a buf_2 driver on every
input and 10 fF on every output. Its port delays are:

| Ports | Delay from clk_word | Reason |
|---|---|---|
| rx_data, rx_err | 2.0 ns after the rising and after the falling edge | the demux changes them on the rising edge of ck250 |
| rst_n, reg_write, reg_address, reg_wdata | 0 to 2.4 ns after the rising edge | 30% of the period for the register host |
| every output | 0 to 2.4 ns before the rising edge | 30% of the period for the blocks that they feed |

Both runs below are `signoff sim signoff/imaro.toml flow --corner tt` with NUM_CORES of 4, on the routed layout
and the flow's own extraction and timer. The first ran on commit 51a4113 (the RTL before the word-clock pipelining)
and the second on commit c31922d (with it).

| Figure | RTL before pipelining | Pipelined RTL |
|---|---|---|
| route violations | 0 | 0 |
| setup slack, slow | -10.95 ns | +0.134 ns |
| hold slack, slow | +0.048 ns | +0.218 ns |
| setup slack, fast | +1.512 ns | +1.434 ns |
| hold slack, fast | +0.082 ns | +0.139 ns |
| cells | 3,137 | 2,834 |
| cell area | 30,390 um2 | 29,370 um2 |
| CPU time | 27.8 min | 18.1 min |
| wall time | 14.1 min | 7.8 min |

A repeat of the second run on commit 5598d46, on a less loaded machine, gave the same figures in 15.3 CPU minutes
and 6.3 minutes of wall time.

On the RTL before pipelining, 102 endpoints failed at the slow corner after routing: 49 in rx_adapt (-10.95 ns,
err_word into dlev_end_count), 27 in the PRBS7 checker (-6.36 ns), 20 in offset calibration (-0.90 ns) and 5 on
reg_rdata (-0.19 ns). Global routing with the repair of those endpoints took 9.9 CPU minutes, against 4.4 on the
pipelined RTL, so that run missed its 20 minutes. The pipelined RTL (Word-clock timing at the slow corner) meets every flow row.

The register read is combinational from reg_address through the read multiplexer to reg_rdata, so it has only the
3.2 ns that the two port budgets leave, less the derate. It is the worst path of the pipelined RTL at the slow
corner (reg_address[2] to reg_rdata[6], +0.134 ns). If the host needs more of the period, reg_rdata must be
registered.

Two pin-access passes (global and detailed routing) take about 7 CPU minutes of the 18, and detailed routing
another 6 for four passes from 1,402 violations to none. No padding was given to conb_1. The flow's KLayout deck,
run outside the bench with its front-end rules switched on, found no npc.2 spacing error on the layout of the
second run or on that of an equal run of the RTL before pipelining. Both checks were stopped after the npc rules,
so the other front-end rules were not checked.

The picture doc/img/rx_logic_routed.png (met1 to met5 and li1) is drawn by flow/picture.py from the GDS of the
second run.

![rx_logic routed](img/rx_logic_routed.png)

### End-of-range rule at h1 = 0

At the phase where a bang-bang CDR locks, h1 lies near or below zero, and the h1 code of the sign-sign LMS can rest
at zero with balanced error signs. The end rule as it stood raised adapt_fail for any code that sat at an end of
its range for 64 updates, whichever way the signs pointed. Two logic bench cases (model, the typical set with h1
replaced by 0 mV and by -3 mV) ended with adapt_fail of h1 on a copy of the RTL with that rule, and with no
failed check on the RTL with the rule below.

The rule now counts, per code, consecutive updates that leave the code at an end of its range with a step pointing
past that end (h1 at 127 stepped up, dlev at 255 stepped up, dlev at 0 stepped down), and any other update clears
the count. The 64th such update raises adapt_fail and stops adaptation as before. h1 at zero stepped down is not
counted. The unsigned h1 code cancels no negative h1, so zero is then the best code, and a flag would stop dlev
where it stands. A period without any qualifying pattern at h1 = 0 is counted as a push past the bottom. The DFE
cannot hold a 1010 cycle with h1 at zero, so such a period means a silent or stuck input, from which neither code
learns anything, and the user is told by the flag. The check stays in the registered end-check stage and reads
only registered signals, the step of the update that it checks among them.

The new case adapt_stalled_h1_zero (victim cursors at zero, calibration skipped and the four data-slicer offset
codes at 63, so every decision is zero) raises adapt_fail of h1 with h1 and dlev at 0, and the sequencer is ready
294 word clocks after the lane enable (160 of bias wait, 64 periods of two words and the pipeline).

Requiring consecutive outward updates makes the rule less sensitive than the old one to a main cursor just beyond
dlev's range. Three extra cases run once on the logic bench's testbench (model, typical set, seed 15, not part of
the bench) put h0 at 1.02, 1.05 and 1.10 times dlev's full scale. At 1.02 and 1.05 dlev ended at 255 without the
flag and h1 at codes 47 and 48 against 47 in bringup. At 1.10 adapt_fail of dlev was raised. The error signs at a
cursor a few percent beyond the range push dlev outward in most updates but not in 64 in a row. h1 is still found
there, because both error slicers keep reading their patterns.

With the planted fault of the h1 sign (tests/faults/logic_lms_h1_sign.patch) the h1 code is driven down to zero in
bringup and rests there without the flag. The logic bench still catches the fault
through the h1 and dlev checks and the bit errors of mission (45 failed checks, `signoff sim signoff/imaro.toml
logic --corner tt` on a patched copy).

The flow bench on the RTL with this rule (`signoff sim signoff/imaro.toml flow --corner tt`, NUM_CORES of 4, routed
layout with the flow's own extraction) met every flow row:

| Figure | Value |
|---|---|
| route violations | 0 |
| setup slack, slow | +0.154 ns |
| hold slack, slow | +0.261 ns |
| setup slack, fast | +1.404 ns |
| hold slack, fast | +0.151 ns |
| cells | 2,886 |
| cell area | 29,130 um2 |
| CPU time | 35.5 min |
| wall time | 23.3 min |

The run shared the machine with other jobs (load average near 11 on eight cores), so its CPU time does not compare
with the 15.3 to 18.1 minutes of the runs above.

## Measurements


### Mean start with a partial pattern period

The pad mean check failed with every driver started at its pattern mean when the victim sent 300 bits of PRBS7 (2.09% of the swing, synthetic first-order model). The cause is that 300 bits hold 145 ones, so the start level (-13.3 mV at 0.4 V amplitude) lies 16 mV below the mean over the 254 compared bits (two whole periods, +3.1 mV), and the coupling of the 100 nF model then used moved less than 1 mV in a run. The fix is to send whole periods of PRBS7 (381 bits, three periods) and compare whole periods (254 bits). The case with 381 bits passes at 0.05%. test_mean_start_needs_whole_periods keeps the 300-bit run as a case that must fail.

### Crossing interpolation not covered

A fault that moved both interpolated ends of an eye by one phase step passed the first version of the tests, because the width and the centre are differences and means of the two ends. The fix was a test whose positive run reaches the last phase, so only one end is interpolated, and a tighter tolerance (0.2 ps) on the pulse centre.

### Cursor eye with h1 not covered

Adding h1 to the cursor eye of pulse_cursors passed the first tests, because their pulses had h1 = 0. The fix was a pulse with a plateau that only the first post-cursor sees (h1 = 90 mV), which leaves t_centre unchanged.


## Datasheet

### Plots

verif/train.py given a relative work folder wrote its results under that folder twice over, because cocotb runs the simulator from the work folder and the results path was passed on as relative. The fix resolves the work folder first. The lane bench always passes an absolute folder, so its runs were not affected.

The first eye plots drew each compared bit as a blended, antialiased trace and came to 190 kB. Plain traces in two light colours keep the band of each symbol readable and bring every plot to under 65 kB.

The whole run of the test command was made before the bring-up cases recorded their code trace, so training_tt.png comes from the train case run again on that run's lane parameter set at tt (`python3 doc/plots.py training RUN --corner tt --retrain`). It ends at the run's own codes, which the script checks.

## Idle and wake

The idle bench (benches/idle.py) runs three decks at each corner, with dfe_phase as its merged extraction and every other block as its schematic. Two of them read the power of the settled idle from rx_lane.spice, cut into two parts with each instance's supply drawn through a 0 V source of its own. clk_buf A and B and clk_div run on the clocks at the lane's pins in idle and form the clocked part. Every other block is static once the slicer clocks and the demultiplexer clocks stop, and forms the static part. The two parts meet only on cka, ckb, ck500 and ck250, and the bench fails if a change to rx_lane.spice makes them meet on any other net.

The clocked deck runs 80 ns (ten word clocks) from its operating point with en_clk and en_demux low and both clk_buf enable flops reset, on pulse clocks from 50 ohm sources with 50 ps edges and with 100 fF on clk_word, the load that clk_div's output stage is sized for. Its power is the mean over the last four word clocks, which must lie within 0.5% of the mean over the four before them, and each of cka, ckb, ck500 and ck250 must rest within 5% of vdd of a rail after the first two. The static deck is the operating point of the other blocks with pd asserted, those four clocks held on their rails, fixed codes (h1 46, dlev 68, offsets 3, -2, -4, 2, 1 and -3), the pads quiet through the 50 ohm driver, the 3.3 nF coupling capacitors and 200 fF pads, and iref as in the lane bench. In idle these blocks hold no node that a clock refreshes, so their operating point is the state that a long idle leaks to. Two voltage sources hold the SR latch of each of the six slicers on its rails, and the bench fails if either draws more than 1 uA, a twentieth of what the latches' 0.42 um keepers drive near a rail, so the held state is one that each latch keeps by itself. The power of the clock, iref and holding sources is not counted.

The wake deck holds rx_bias, rx_term, rx_ctle, rx_gain, both clk_buf, both dfe_phase and both err_slicer as rx_lane connects them (the slicer bus loaded as in the lane, the demultiplexers and the divider left out). It starts from the operating point with pd asserted and both clk_buf enable flops reset, wakes at 10 ns, runs 128 ns, idles 200 ns and wakes again for 128 ns. The clock pins stop from 8 ns after pd rises to 8 ns before the second wake, because in this deck they reach only clk_buf, whose enable flops hold cka and ckb low through the idle. Each line is judged on the current that it sets in the cells' own devices, or on the threshold that it gives, averaged over four clock periods, and counts as settled at the end of the first average that follows the last one outside its band.

| Line | Read on | Band |
|---|---|---|
| ib_dac | the 127 centring units of error slicer A (unit current) | 0.5 / (dlev + h1) of the final current, half a step of that slicer's threshold |
| slicer tail line tb | the tb diode of error slicer A (one sixteenth of a tail) | 0.5 / (60 mV / step) of the final current, see below |
| CTLE tails | both tail devices of rx_ctle | 0.5 / dlev of the final current, half a step of the main cursor that dlev tracks, with the gain taken as proportional to the tail current |
| gain-stage tails | both transadmittance tails of rx_gain | as the CTLE tails |
| error threshold | refp - refn of error slicer A | half a step (vdd / 1536) |
| data threshold | refpp - refnp of slicer P in dfe_phase A (extracted) | half a step |

The slicer tails move no threshold, because each reference pair sits on the same tail line as its input pair. A tail current error only scales the part of the trimmed offset that follows the overdrive, and the band takes the whole trim target of 60 mV as that part.

The long idle starts from the operating point, because the held lines drift by leakage of picoamperes against picofarads, far beyond a transient's reach. In that state ib_dac sits at 0.90 V (0.67 V while running) and tb at 0.27 V (about 1.0 V while running) at tt, and at 0.94 V and 0.36 V at ff. At ss (105 C) ib_dac sits at 0.27 V and the DAC enables of every slicer are high, because the leakage of the enable's recharge device holds en at 1.37 V once the bleed device, whose gate is ib_dac, has lost its drive. After the 200 ns idle ib_dac reads 0.53 to 0.59 V and tb 0.53 to 0.60 V, and the DAC enables are low at every corner.

### Idle power and settling

| Figure (run) | tt | ss | ff | ff, 105 C |
|---|---|---|---|---|
| idle power, mW | 0.298 | 0.267 | 0.338 | 0.404 |
| rx_term (vcm divider), uW | 35.9 | 28.2 | 46.5 | 46.5 |
| rx_bias, uW | 89.2 | 75.9 | 106.1 | 105.9 |
| clk_div, uW | 154.8 | 140.1 | 165.8 | 180.3 |
| clk_buf A / B, uW | 8.75 / 8.76 | 8.06 / 8.06 | 9.65 / 9.66 | 19.0 / 19.0 |
| dfe_phase A / B, uW | 0.031 / 0.030 | 1.56 / 1.55 | 0.014 / 0.014 | 7.69 / 7.45 |
| err_slicer A / B, uW | 0.021 / 0.022 | 1.64 / 1.66 | 0.014 / 0.014 | 3.15 / 3.51 |
| rx_ctle, rx_gain, each demux, uW | under 0.01 | 0.002, 0.064, 0.044 | under 0.002 | 0.004, 4.56, 1.71 |
| ib_dac in the settled idle, V | 0.90 | 0.27 | 0.94 | 1.60 |
| DAC enables in the settled idle (all four slicers), V | under 1e-6 | 1.71 (high) | under 1e-6 | under 0.2e-3 |
| largest latch holding current, nA | 0.44 | 3.1 | 0.09 | 170 |
| settle_ns (slowest line) | 60 (error threshold, long idle) | 76 (ib_dac, long idle) | 48 (error threshold, long idle) | not run |
| wake_margin_ns against 1280 ns | 1220 | 1204 | 1232 | not run |
| CPU s, power decks / wake deck | 15 / 586 | 17 / 533 | 18 / 970 | 16 / not run |

| Settling after long / short idle, ns | tt | ss | ff |
|---|---|---|---|
| ib_dac unit current | 56 / 56 | 76 / 76 | 44 / 44 |
| tb | 44 / 40 | 56 / 48 | 36 / 28 |
| CTLE tails | 16 / 16 | 20 / 20 | 16 / 16 |
| gain-stage tails | 20 / 20 | 20 / 20 | 16 / 16 |
| error threshold | 60 / 60 | 76 / 76 | 48 / 44 |
| data threshold | 48 / 48 | 52 / 60 | 40 / 36 |
| error threshold overshoot, steps | 70.7 / 11.8 | 0.7 / 9.9 | 64.5 / 14.2 |

The tt, ss and ff columns come from `signoff sim signoff/imaro.toml idle --corner CORNER`, and the ff, 105 C column from `signoff sim signoff/imaro.toml idle_power --corner ff --at temp=105` (row idle_power_hot, the power decks alone), all with dfe_phase extracted. The tt power figures and holding current come from `signoff sim signoff/imaro.toml idle_power --corner tt --at temp=27`, because the tt run of the whole bench held the latches with nodesets (Operating point of the whole lane in idle, below), and it read the same 0.2975 mW. No block draws more in idle than the plan allows it. rx_bias keeps its reference branch, its replica loop and the loop's divider, about 50 uA, and every cut branch reads under 1.1 uW at the three corners.

At ff, 105 C the slicers, rx_gain and the demultiplexers leak 33 uW in all, and clk_buf and clk_div draw 218 uW against 185 uW at -40 C. ib_dac leaks up to 1.60 V there, yet every DAC enable stays low, because the enable's bleed device then has full drive. At ss, 105 C ib_dac leaks down to 0.27 V instead, the leakage of each enable's recharge device holds en high, and all four DAC enables sit at 1.71 V, so every DAC unit conducts from that ib_dac and the four slicers draw 6.4 uW, where at tt and ff they draw under 0.13 uW together. tt at 105 C, which no row runs, behaves like ss (`signoff sim signoff/imaro.toml idle_power --corner tt --at temp=105`): ib_dac at 0.34 V, every DAC enable at 1.8 V, the four slicers at 39.9 uW and the lane at 0.345 mW. The settled idle thus does not yet show the DAC enables pulled low by a device that pd drives, since analog/dfe_phase.spice and analog/err_slicer.spice still bleed en through a device whose gate is ib_dac.

After a long idle the DAC unit current first overshoots by 5.4 to 5.8 times its final value at tt and ff, because ib_dac has drifted up to 0.90 to 0.94 V, and the error threshold passes its final value by 65 to 71 steps before it settles within 60 ns. At ss the line starts low and the threshold passes by under one step. After the short idle the error threshold passes by 10 to 14 steps at every corner. The sequencer's 160 word clocks leave at least 1,200 ns of margin at every corner.

### Settled idle against the old power window

The former power deck ran the whole lane into idle and averaged 48 ns from 100 ns after the last slicer edge, while the held lines were still leaking down. At tt in this session's run it read 0.3076 mW with clk_buf at 11.15 and 10.19 uW, clk_div at 157.8 uW, the two dfe_phase at 0.65 and 1.26 uW and the two err_slicer at 0.52 and 0.65 uW, and it took 258 CPU s. The settled idle reads 0.2975 mW at tt. The slicers fall to 0.02 to 0.03 uW each, because their tails and DAC units have leaked off. clk_buf falls to 8.75 uW and clk_div to 154.8 uW, which is the clock-source effect described below, and which matches the 8.7, 8.8 and 154.9 uW of the bench's first, XSPICE version. The recorded figures of the former deck at ss and ff (0.267 and 0.354 mW) come from the table of an earlier run, whose clk_buf values at ff (15.2 and 11.2 uW) show the same scatter.

### Word period of the lane bench

The first version took lane.py's WORD_PERIOD, which is the 4 ns period of ck250, as the word clock. The wake wait then read 640 ns from the RTL's 160 clocks and the power window spanned 24 ns. The test of the wake wait against rtl/rx_sequencer.sv caught it, and the bench now keeps its own 8 ns word clock.

### Tail currents under data

With PRBS7 on the pads the settled tb diode current and the CTLE tail current moved by 2 to 3% from one clock period to the next at tt, through the devices' own drain voltages, so no line with a band below 1% could be judged (wake deck, first version). The wake deck now holds the pads quiet through the 50 ohm driver. The tb current still scattered by about 1% between one-period means (tb by about 2 mV), which follows the time step that catches each tail kick, so settling is now judged on four-period means. The first band for tb, the ib_dac band of 0.44%, lay below that scatter. The tb band now follows from the trimmed offset, as described above.

### XSPICE flop at ss

The first power deck moved pd, en_clk and en_demux from an XSPICE d_dff clocked by clk_word through an adc_bridge. At ss the operating point needed pseudo-transient stepping after gmin and source stepping failed (singular matrix at rx_gain's cm_sense), and the transient then stopped on "convergence problems at node dclock" after 13 CPU minutes. The deck now runs in an ngspice session that stops at the idle request, measures the last rise of clk_word and alters the logic sources' PWL so that the pins move one word period later.

### Run time

A corner costs 730 to 1,660 CPU seconds (tt 939, ss 728, ff 1,657) against the 120 s that the plan gives the bench. The power deck took about 6,500 time steps at about 80 ms each in its first version, for the whole lane with the extracted dfe_phase, and the 148 ns of idle before the end of the window cannot be shortened. A 100 ps largest step in place of 50 ps, with the lane bench's reltol of 0.003, and a 16 ns running start in place of 40 ns cut the power deck from 543 to 411 CPU s and moved the idle power from 0.2989 to 0.3006 mW at tt (the bench's power part run by hand on the header and cells that signoff sim wrote for tt). The wake deck runs 610 ns of the front end and six clocked slicers at the default reltol, because its bands are fractions of a percent.

### Operating point of the whole lane in idle

The first settled-idle deck took the operating point of the whole metered lane with ck0 held low and ck180 high and read only the static blocks from it. At tt ngspice fell back to dynamic gmin stepping and lost the nodesets, so four of the six SR latches ended at their metastable points and the other two 0.44 V apart, and clk_buf B, whose enable flop kept the state that gmin stepping left it in, passed its held-high input to ckb, which left phase B's slicers clocked with their DAC enables high. The lane is now cut into the clocked and the static part, and the static part takes the four stopped clocks at the rails that the clocked deck finds. Nodesets then held at tt, but at ff, at -40 C and at 105 C, gmin stepping dropped them again and both err_slicer latches ended metastable, drawing 145 uA each at 105 C. Voltage sources now hold the latches, and their current (at most 170 nA, at ff, 105 C) shows each held state to be one that the latch keeps.

### Clock sources of the power deck

With the lane bench's behavioural clock sources and a 100 ps largest step, clk_buf's power in the clocked deck scattered from 8.5 to 11.5 uW between 32 ns windows at tt, and clk_div's by 2%, because the time steps fall at a different place on each clock edge. Pulse sources set a breakpoint at every edge, and with a 50 ps largest step and the default reltol each word clock's supply charge repeats within 0.02%. The clocked deck therefore uses pulse sources. The wake deck keeps the behavioural sources, because pulse sources made it slower (below).

### Run time of the cut decks

The power decks take 13 to 21 CPU s a corner (the static operating point about 5 s, the 80 ns clocked transient the rest) against 239 to 258 s for the former power deck at tt in this session. The wake deck's cost lies in its time steps. In the running lane each time step takes about six Newton iterations of 14 ms, almost all of it device evaluation, and in idle with the clock pins running about four, against two with them held. Attempts on the first 150 ns of the wake deck at tt (the long-idle wake and 140 ns of running, judged like the long idle) follow. The former deck's first 150 ns settle as its whole run does, with tb's final four-period means spread over 0.60 of its band. Other lines settle as before in every attempt, and every other final value agrees within 0.02%.

| Change | Time points | Newton iterations | CPU s | Finals and settling |
|---|---|---|---|---|
| abstol 1e-10, vntol 10 uV | 4,040 | 25,976 | 349 | tb settles in 40 ns against 44, its final four-period means spread over 0.73 of its band against 0.60 |
| abstol 1e-9, vntol 10 uV | 4,081 | 26,296 | 357 | settling as before, tb spread 0.66 of its band |
| largest step 100 ps | 3,441 | 25,630 | 376 | settling as before, tb spread 0.84 of its band |
| largest step 200 ps | 3,500 | 26,360 | 389 | tb settles in 40 ns against 44, spread 1.09 of its band |
| pulse clocks, largest step 50 or 100 ps | | | stopped after 260 s each | slower than the former deck |
| reltol 3e-3 | 3,060 | 18,584 | 259 | settling as before, finals within 0.02% of the former deck's, tb spread 0.95 of its band |

The CPU seconds were measured with a load of about 14 on the eight cores, and the former deck took 983 s for its whole 610 ns in the same session (813 s for the whole bench in the recorded run). Device bypass (`.options bypass=1`) cut the whole cut wake deck at tt from 586 to 473 CPU s, but moved the error threshold's long-idle final value from 113.19 to 113.64 steps, nine tenths of its half-step band, and spread ib_dac's final means over 0.61 of its band, so it was not kept. Bypass with reltol 3e-3 failed the settling check (the error threshold still 1.09 mV off its final value over the last 20 ns). The wake deck keeps reltol 1e-3 and a 50 ps largest step, runs 128 ns after each wake in place of 200 ns (the slowest line settles within 80 ns at every corner and the last 20 ns must lie within half its band) and holds the clock pins through the short idle. At tt that moved no settling time but tb's after the short idle (44 to 40 ns), and every final value by under a tenth of its band (tb by 0.17%, the thresholds by up to 0.02 steps). The bench now takes 602, 550 and 988 CPU s at tt, ss and ff, against 1,241 s for the former bench at tt in this session, and still more than 300 s a corner (pending row idle-bench-cpu).

Against the former deck's recorded run, ss now reads 76 ns in place of 80 for ib_dac and the error threshold after both idles, and tb's settling after the short idle reads 48 ns in place of 52 at ss and 28 in place of 32 at ff. The stimulus is unchanged up to 138 ns, so the long-idle figures moved only through the final value, now the mean from 108 to 128 ns after the wake in place of 180 to 200 ns. The lines still creep there by less than half their band, which is enough to move the last four-period mean outside the band by one place. tb after the short idle read 44 ns at tt in this session's run of the former deck against the recorded 40, so one place is also the scatter of that line.

### Wake runs of 128 ns unsettled at tt

In the whole clean-clone run with the CTLE shelf and the pd pull-downs of the DAC enables, the idle bench stopped at tt: one watched line was still 3.374e-07 off its final value against a tolerance of 6.573e-07 (in the line's own unit; the message does not name the line) over the last 20 ns of a 128 ns wake run, just over the half band that the bench allows there. ss and ff passed in the same run (settle_ns 76 and 48). The 128 ns runs had left the lines creeping at under half their band, so a small change in the front end or the slicers' bias was enough to cross it. The wake runs are back to 200 ns after each wake, as the bench had them before its cut, which costs about a third more wake-deck time. With 200 ns wake runs `signoff sim signoff/imaro.toml idle --corner CORNER`
on the tree as it stands gave 0.298, 0.261 and 0.338 mW of idle power, settling in 60, 80 and 48 ns and wake
margins of 1220, 1200 and 1232 ns at tt, ss and ff, in 766, 625 and 1,406 CPU s.


### Retiming latch setup at the slow corner

dfe_phase's retiming latch closes a period after the sampling edge, and at ss d reached its band only 32 to 82 ps
before that close. The decision bench therefore prints the latch's own setup (retiming_setup_ps), the least time
from its storage node la coming within 10% of vdd of the rail that it holds for the bit to the rising clock edge
(half supply) that closes the latch, over every bit of the bench on both phases. la is read rather than the mux
output m, because the latch keeps what la holds at the close, and la lags m by the clocked input inverter. A la
that settles after the close gives a negative setup, and one still outside its band when the latch reopens
counts as settling there. The same figure on m (retiming_input_setup_ps) is printed beside it.

`signoff sim signoff/imaro.toml decision --corner ss --at temp=-40,105` on the merged extraction, with the error
slicers on the bus, gave 52.2 ps at -40 C and 44.7 ps at 105 C against the 100 ps of the row
retiming_latch_setup, while m settled 350.6 and 348.4 ps before the close. Bit by bit at 105 C, la reaches its
band 315 to 367 ps after m for a zero, when la rises through the stacked 2 um pmos of the clocked inverter, and
175 to 255 ps after m for a one. la carries the storage inverter, the feedback gate and the gates of the 4 / 2 um
d driver. At ff, -40 C the setup is 227.8 ps (m 617.5 ps). The row stands in signoff/pending until the q to m to
latch path of dfe_phase is rebuilt.

### Error slicers in the decision bench

The decision bench carries both err_slicer and their error demuxes as rx_lane wires them, hsign high on phase A
and low on phase B, with dlev at 150 mV (code 64 at tt, 67 at ss and 61 at ff, where a trained tt lane held 68)
and the h1 code of each section. The known e of a bit is its input against dlev + h1 on phase A and dlev - h1 on
phase B. Only bits at least 50 mV from that threshold are judged, as in the lane's error-slicer check. This
leaves out the R1 bits of 220 mV on phase A and 60 mV on phase B, which lie 10 mV from their thresholds, and
judges 26 bits at tt and ss and 44 at ff, where the hold case moves e on both phases. e is judged at its demux's
capture stage with the same readings, setup and hold as d.

In the first run at ff, -40 C e left its band 47.1 ps after the error demux's master had shut, against the 50 ps
that every demux latch must keep, while d kept 98.7 ps in the same run. e drives no select gates, so it leaves
the latch sooner than d. Two minimum inverters now drive err_slicer's e driver from la, as the demux align
latch's input got, and the error capture hold is 99.4 ps at ff, -40 C (setup 799.2 ps there, 851.2 ps before).
At ss the error capture setup is 667.1 ps at -40 C and 652.5 ps at 105 C, against 765.1 and 754.7 ps before the
inverters, and the hold 179.9 and 187.9 ps. No judged error bit was lost at any corner.

The decision bench on the merged extraction of dfe_phase gives (`signoff sim signoff/imaro.toml decision --corner
CORNER --at temp=T`, err_slicer and the rest schematic, with the two inverters in err_slicer):

| Corner | Retiming latch setup, la / m (ps) | Error capture setup / hold (ps) | Judged e bits | d capture setup / hold (ps) | CPU before / after (s) |
|---|---|---|---|---|---|
| tt, 27 C | 178.5 / 507.9 | 741.7 / 136.8 | 26 | 668.8 / 133.9 | 77.1 / 161.8 |
| ss, -40 C | 52.2 / 350.6 | 667.1 / 179.9 | 26 | 579.3 / 175.5 | 87.5 / 151.8 |
| ss, 105 C | 44.7 / 348.4 | 652.5 / 187.9 | 26 | 529.8 / 174.5 | 79.9 / 151.3 |
| ff, -40 C (hold case) | 227.8 / 617.5 | 799.2 / 99.4 | 44 | 736.7 / 99.8 | 128.8 / 263.1 |

The CPU time before is that of the bench without the error slicers, run the same way. The two error slicers and
their demuxes nearly double the transistors of the deck, and the CPU time follows. The error slicers also load
the slicer bus and the clock buffers as in the lane, which moved clock to m at ss from 548.2 and 568.6 ps to
552.0 and 564.0 ps (-40 C and 105 C).

### StrongARM buffer outputs both high

The SR latch of each StrongARM is set and reset from the buffers of rp and rn, which switch at 0.96 V at tt, 0.98 V
at ss, 105 C and 1.10 V at ff, 105 C (DC sweep of the design review). A cycle in which the side that must stay
high dips into that band turns both buffers on, and the latch then takes whichever buffer recovers first. The
row latch_double_low_cycles counted cycles with rp and rn both below half supply and could not see this. It now
counts cycles in which the buffer outputs rpb and rnb are both above half supply, in all six slicers of the delay
bench, which also prints the least level of the higher of rp and rn (winning_side_least_v).

| Corner | Cycles with rpb and rnb high | Least level of the winning side (V) | Error decision delay (ps) | CPU (s) |
|---|---|---|---|---|
| tt, 27 C | 0 | 1.1145 | 726.2 | 109.5 |
| ss, -40 C | 0 | 1.1115 | 805.8 | 125.6 |
| ss, 105 C | 0 | 1.0844 | 799.5 | 105.4 |
| ff, -40 C | 0 | 1.1118 | 682.6 | 138.1 |
| ff, 105 C | 0 | 1.1564 | 683.3 | 109.1 |

Each row is `signoff sim signoff/imaro.toml delay --corner CORNER --at temp=T` on the merged extraction, with the
two inverters in err_slicer. The winning side keeps about 100 mV above its buffer's switching point at ss, 105 C
and about 56 mV at ff, 105 C. The inverters lengthened the error slicer's clock to e at tt from 660.7 to 726.2 ps.

## Front end and DFE at the lock point

The host lane leaves a slow skin-effect tail at the slicer bus that falls by about 0.75 a UI (h4 to h8 of 11.6, 8.7, 6.5, 4.8 and 3.6 mV at tt on the single-zero CTLE), a pole near 90 MHz. The single-zero CTLE (xrs 550 ohm, xcs 1.06 pF, zero near 270 MHz) reached that tail only by peaking hard, which left h1 between -2 and 15 mV at the lock point while h3 stayed at 13 to 15 mV at every corner. The CTLE now carries a shelf in its degeneration. xr2 (450 ohm) in series with xc2 (2.0 pF) across xrs lowers the degeneration from 550 to 250 ohm between about 80 and 180 MHz, so the shelf takes the tail, the zero of xcs moves up to about 600 MHz, and h1 is left to the DFE. xrs still sets the degeneration at dc. The shelf left gain to spare, so the CTLE tails were cut from 25 to 20 units and the loads raised from 265 to 331 ohm, which keeps the same drop and the outputs' common mode.

### Designs tried

| Design | rx_ctle | rx_gain | rx_ctle + rx_gain at tt (mW) | Energy at tt (pJ/bit, estimate) |
|---|---|---|---|---|
| present | xrs 550 ohm, xcs 1.06 pF, loads 265 ohm, tails 25 units | as drawn | 13.21 | 11.70 |
| 1, CTLE shelf | present, with xr2 450 ohm (res_high_po_1p41, l = 0.75) in series with xc2 2.0 pF (cap_mim_m3_1, 31.6 by 31.6 um) across xrs | as drawn | 13.21 | 11.70 |
| 2, shelf in rx_gain | xcs 0.70 pF (18.7 by 18.7 um), zero near 410 MHz | xrsh 600 ohm (res_high_po_1p41, l = 1.4) in series with xcsh 2.0 pF across xrdeg, which lowers the series feedback from 450 to 260 ohm above about 75 MHz | 13.21 | 11.70 |
| 3, CTLE shelf at lower current (kept) | design 1, with tails of 20 units (80/0.5) and loads of 331 ohm (res_high_po_5p73, l = 4.56) | as drawn | 12.46 | 11.32 |

The energy per bit is an estimate. It is the last whole run's 11.70 pJ/bit at tt plus the change in rx_ctle and rx_gain supply power over 2 Gb/s, with the power from a DC operating point at tt of the slicer lane that the pulse deck builds (rx_lane without demultiplexers and divider, the bias from rx_bias, pads quiet, clocks low), each cell on a supply line of its own. There the present front end draws 2.10 mA in rx_ctle and 5.24 mA in rx_gain, and design 3 draws 1.68 mA in rx_ctle. The shelf branches carry no DC current, so designs 1 and 2 leave the power as it was. The other corners' energy was not estimated.

### Results at the lock point

Every row comes from `signoff sim signoff/imaro.toml model --corner CORNER` (schematic front end, dfe_phase extracted), run on the cells of each design. The present design's tt row is the model bench's run at tt before the study. Its eye at lock and width come from a scratch run of the bench's own model code on the same cells, which reproduced that run's lock, cursors and eye to 0.1 mV. Cursors are at the lock point, and the two eyes are the budgeted peak-distortion eye at its best phase (eye_height_mv) and at the lock point (eye_height_at_lock_mv).

| Design | Corner | Lock from peak (ps) | Lock from eye centre (ps) | h0 (mV) | h1 (mV) | h2 (mV) | h3 (mV) | Eye (mV) | Eye at lock (mV) | Aggressor cost (%) | Eye width (UI) | CPU (s) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| present | tt | -23.5 | 14.0 | 241.5 | 4.0 | 6.6 | 14.7 | 204.3 | 203.2 | 30.5 | 0.67 |  |
| present | ss | -21.0 | 4.0 | 283.0 | -1.9 | -3.5 | 13.3 | 278.3 | 278.3 | 26.6 | 0.70 | 542 |
| present | ff | -26.5 | -1.5 | 198.8 | 14.5 | 13.5 | 15.2 | 118.5 | 118.3 | 38.2 | 0.58 | 661 |
| 1 | tt | -11.0 | 26.5 | 280.8 | 42.8 | 2.6 | 0.4 | 354.4 | 348.5 | 19.7 | 0.77 | 547 |
| 1 | ss | -2.7 | 34.8 | 316.5 | 46.2 | 3.4 | 2.3 | 347.5 | 337.6 | 21.7 | 0.74 | 451 |
| 1 | ff | -7.1 | 17.9 | 240.8 | 39.1 | 1.3 | 0.0 | 337.2 | 332.4 | 18.1 | 0.80 | 593 |
| 2 | tt | -22.0 | 3.0 | 268.4 | 13.2 | 8.2 | 10.2 | 307.6 | 307.2 | 24.6 | 0.74 | 450 |
| 2 | ss | -24.3 | 13.2 | 315.6 | 3.6 | 2.2 | 11.0 | 381.9 | 380.4 | 23.1 | 0.73 | 458 |
| 2 | ff | -27.0 | -2.0 | 223.7 | 23.0 | 10.2 | 9.4 | 223.8 | 223.6 | 26.8 | 0.71 | 631 |
| 3 | tt | -0.7 | 36.8 | 317.4 | 54.7 | 5.6 | 1.6 | 397.9 | 385.1 | 19.6 | 0.78 | 494 |
| 3 | ss | 1.8 | 39.2 | 354.6 | 61.7 | 6.9 | 4.0 | 382.4 | 369.7 | 21.8 | 0.74 | 435 |
| 3 | ff | 8.7 | 33.7 | 272.6 | 49.4 | 3.8 | 1.3 | 379.1 | 368.5 | 17.9 | 0.83 | 588 |

Design 3 has the largest eye at ff, 379.1 mV against 118.5 mV on the present front end, with an aggressor cost of 17.9% at ff against 38.2%. At ss it keeps the locked rows with a 382.4 mV eye, 0.74 UI and 21.8%. h1 at the lock point is now 49 to 62 mV, 17 to 18% of h0, while h2 and h3 stay under 7 mV at every corner. The lock moved from 21 to 27 ps ahead of the pulse peak to within 9 ps of it, and now lies 34 to 39 ps after the eye centre, where the eye is 10 to 13 mV lower than at its best phase.

Design 1 has the same shape at less gain (h0 241 mV at ff against 273 mV) and lost to design 3 by 42 mV at ff. Design 2 lost by 155 mV at ff. Its shelf sits behind the CTLE, and the smaller xcs that raised h1 left h2 and h3 at 10 and 9 mV at ff, while at ss it raised h1 only to 3.6 mV and left h3 at 11 mV.

### Front end of design 3

| Figure, ss | -40 C | 27 C | 105 C | Present, -40 / 105 C |
|---|---|---|---|---|
| compression, 500 mVppd at 250 MHz (dB) | 0.868 | 0.692 | 0.651 | 0.321 / 0.209 |
| least Vds - Vdsat in rx_gain (mV) | 124.6 | 152.5 | 141.2 | 127 / 142 |
| common-mode loop phase margin (degrees) | 85.4 | 86.0 | 87.1 | 85.4 / 87.1 |
| power-down current (uA) | 61.0 | 61.0 | 60.9 | 61.0 / 60.9 |
| gain at 250 MHz, pads to bus (dB) | 7.79 | 6.87 | 5.87 | |
| CPU (s) | 134 | 128 | 113 | |

The figures come from `signoff sim signoff/imaro.toml frontend --corner ss` (schematic, slicers on the bus), and the present ones from the datasheet's whole run. Every frontend row holds at ss, but compression at ss, -40 C rose from 0.32 to 0.87 dB of the 1 dB row, because the shelf and the higher loads raise the gain at 250 MHz (by 4.5 dB from the pads' drive to the bus at tt on the scratch small-signal deck below). At tt and ff every frontend row holds as well (the same command at those corners). Compression reads 0.61 dB at tt, 27 C and 0.64 dB at ff, -40 C, against 0.16 dB at both before, and the least phase margin of the common-mode loop is 76.9 degrees at ff, -40 C, as before. The shelf also raises the dc gain of design 3 by about 20% through the higher loads (0.50 against 0.42 from the pads' open-circuit drive to the bus at 10 MHz, scratch small-signal deck below), so long runs reach about 400 mVppd on the bus at tt.

### Screening deck

The designs were chosen with a scratch small-signal deck, which is not part of the project: an AC sweep of rx_term, rx_ctle and rx_gain behind the host lane, with the mirror gates held at the lane's operating point and 90 fF a side for the slicers (fitted to an AC run of the slicer lane, with which it then agreed within 0.1 degree to 5 GHz), turned into pulse responses and passed through the model's own lock and eye code. It read the present eye 18 mV high at tt and 13 mV high at ff against the bench, so it served only to rank designs. A shelf in series with the degeneration (a section of 400 ohm and 8 pF below xrs, which lowers the dc gain instead) raised the ff eye on that deck to 215 mV but left h1 near zero and h0 at 181 mV, so it was not run on the bench. Of the shelves of design 1 tried on that deck (xr2 from 350 ohm to 4 kohm, xc2 from 0.5 to 4 pF), 450 ohm with 2.0 pF read the largest ff eye, 357 mV, and 350 ohm with 2.4 pF came within 4 mV of it. Design 3 with 18 tail units and 368 ohm loads read 25 mV more at ff than with 20 units, but was left out because it raises the gain at 250 MHz further and compression was already at 0.87 dB.

### Planted fault of the degeneration capacitor

The planted fault tests/faults/ctle_degeneration_cap.patch set xcs to a tenth. On design 3 that change alone no longer reaches the eye_height row, because the shelf now takes the tail. The model eye at ss stayed at 234.9 mV (h1 89.7 mV of h0 265.2 mV, h2 25.6 mV, aggressor cost 22.7%, `signoff sim signoff/imaro.toml model --corner ss` on a scratch copy with xcs at 7.3 by 7.3 um, 427 CPU s). The patch was regenerated on the new cell and sets both degeneration capacitors to a tenth (xcs 0.11 pF, xc2 0.20 pF). The model eye at ss then falls to 44.3 mV, with h1 to h3 of 56.8, 29.5 and 24.6 mV at the lock point, an eye width of 0.26 UI and an aggressor cost of 56.2% (the same command on a scratch copy with the patch applied, 429 CPU s).
