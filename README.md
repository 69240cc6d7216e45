# Imaro

Imaro is a 2 Gb/s NRZ receiver slice in SKY130 for the host-facing input of an optical-module retimer. It takes
one lane from the host board trace, across the module connector, to a 16-bit word at 125 MHz, at 1.8 V +-5% from
-40 C to 105 C. The lane samples at half rate on two 1 GHz clock phases and cancels the first post-cursor with a
one-tap loop-unrolled DFE.

```
 bench driver --[host_lane: RLGC ladders, connector, 2 aggressors, 200 fF pads, 3.3 nF]--+
                                                                                         |
  padp/padn -> rx_term -> rx_ctle -> rx_gain ---------+-------------------+
               50 ohm     source-   TAS > SF > TIS    | slicer bus        |
               vcm        degen.                      v                   v
                                         dfe_phase A + err_slicer A   dfe_phase B + err_slicer B
                                         (ck0)                        (ck180)
                                            | d, e     <-- sel -->       | d, e
                                            +--> demux_1to4 x4 <---------+
                                                 rx_data[7:0], rx_err[7:0] at 250 MHz
 ck0/ck180 -> clk_buf A/B (gated) -> slicers, demux      ck0 -> clk_div -> ck500, ck250, clk_word
 iref -> rx_bias -> ib_ctle, ib_gain, ib_dac (replica of the slicer pair)
```

## Results

The figures come from a whole clean-clone run of the test command with an empty HOME on 2026-12-21 (50.9 minutes
on eight cores, 326.6 CPU minutes by `time .ci/run`), except the idle rows. That run ended in SIGNOFF FAIL for
imaro, because the idle bench stopped at tt on a wake line that had not settled to within half its band by the end
of its 128 ns wake run. The bench now runs 200 ns after each wake, and the idle rows below come from `signoff sim
signoff/imaro.toml idle --corner CORNER` runs of the bench as it stands (see Wake runs of 128 ns unsettled at tt in
doc/notes.md). dfe_phase is simulated as its merged extraction in every bench that contains it (lane, lane_2g5,
model, frontend, idle, dac, delay, decision, slicer), and the other blocks as schematic transistors, with the
channel as its RLGC model. Model figures come from the model on block simulations of the same cells at the same
corner. The lane samples where a bang-bang CDR with an Alexander phase detector would lock, the phase at which its
early and late votes balance on the superposed lane.

| Row or figure | Limit | tt | ss | ff | Source |
|---|---|---|---|---|---|
| channel_loss, loss at 1 GHz with pads (dB) | at least 14.0 | 14.27 | 14.27 | 14.27 | channel bench, channel model |
| channel_fext_near / channel_fext_far at 1 GHz (dB) | at least -36.0 | -35.31 / -35.71 | same | same | channel bench, channel model |
| prbs_typical and prbs_every_corner, bit errors in 254 bits, both aggressors | 0 | 0 | 0 | 0 | lane bench, extracted dfe_phase |
| prbs_2g5 (stretch), bit errors in 254 bits at 2.5 Gb/s | 0 | 0 | | | lane_2g5 bench, extracted dfe_phase |
| energy_per_bit (pJ) | at most 28 | 11.37 | 9.64 | 13.56 | lane bench, extracted dfe_phase |
| lock point against the pulse peak / the model's eye centre (ps) | | -0.5 / +37.0 | -2.8 / +47.2 | +9.0 / +34.0 | lane bench, model |
| h0 / h1 / h2 / h3 at the lock point (mV) | | 317.4 / 54.7 / 5.6 / 1.7 | 354.5 / 61.7 / 7.0 / 4.0 | 273.0 / 49.5 / 3.7 / 1.1 | lane bench, pulse deck |
| eye_height (mV) / eye_width (UI), best phase | at least 60 / 0.35 at ss | 398.2 / 0.78 | 382.6 / 0.73 | 378.7 / 0.83 | model bench, model |
| budgeted eye at the lock point (mV) | | 385.1 | 369.1 | 370.8 | lane bench, model |
| aggressor_cost (%) | at most 30 at ss | 19.5 | 21.8 | 18.0 | model bench, model |
| transistor eye at the lock point without / with h1 removed (mVppd) | | 418.9 / 516.3 | 460.5 / 565.5 | 354.5 / 444.5 | lane bench, extracted dfe_phase |
| model_agreement (%) | at most 20 | 1.19 | 1.42 | 0.23 | lane bench, model against the extracted lane |
| early / late votes at the lock point, model / transistor slicer bus | | 65 / 63, 55 / 73 | 64 / 64, 58 / 69 | 64 / 64, 57 / 70 | lane bench |
| trained h1 and dlev codes | | 25, 137 | 30, 161 | 21, 112 | logic on the model |
| error_slicer_polarity, clear mismatches / judged | 0 | 0 / 193 | 0 / 196 | 0 / 191 | lane bench, extracted dfe_phase |
| frontend_compression (dB), -40 C / 105 C | at most 1 at ss | | 0.866 / 0.647 | | frontend bench |
| frontend_saturation_margin, least Vds - Vdsat in rx_gain (mV), -40 C / 105 C | at least 100 at ss | | 124.7 / 141.2 | | frontend bench |
| frontend_cm_phase_margin, worst of -40, 27 and 105 C (deg) | at least 60 | 79.9 | 85.4 | 76.9 | frontend bench |
| frontend_power_down, worst of -40, 27 and 105 C (uA) | at most 150 | 69.7 | 61.0 | 83.1 | frontend bench |
| offset_after_trim, worst of 30 samples (mV) | at most 10 | 9.6 | | | slicer bench, extracted dfe_phase |
| offset_before_trim, worst of 30 samples (mV) | reported | 71.6 | | | slicer bench, extracted dfe_phase |
| trim_range / h1_range (mV) | at least 50 / 100 | 135.0 / 274.7 | 131.4 / 267.0 | 142.0 / 288.7 | slicer bench, extracted dfe_phase |
| decision_delay, clock to selected decision for 20 mV (ps), -40 C / 105 C | at most 700 at ss | | 531.5 / 544.1 | | decision bench, extracted dfe_phase |
| decision_delay_target_ps, select pinned (ps), -40 C / 105 C | at most 400 at ss | | 467.7 / 490.8 | | delay bench, extracted dfe_phase |
| r1_pattern_errors and capture_errors, bits lost at the demux capture | 0 | 0 | 0 | 0 (hold case also 0) | decision bench, extracted dfe_phase |
| capture_setup, -40 C / 105 C, and capture_hold (ps) | at least 200 at ss / 50 at ff | | 652.9 / 643.2 | 74.1 | decision bench, extracted dfe_phase |
| retiming_latch_setup, -40 C / 105 C (ps) | at least 100 at ss | | 119.6 / 138.6 | | decision bench, extracted dfe_phase |
| error_capture_errors, error bits lost at the error demux capture | 0 | 0 | 0 | 0 | decision bench, extracted dfe_phase |
| error_capture_setup, -40 C / 105 C, and error_capture_hold (ps) | at least 200 at ss / 50 at ff | | 668.3 / 653.2 | 99.4 | decision bench, extracted dfe_phase |
| latch_double_low_cycles, cycles with rpb and rnb both above half supply | 0 | 0 | 0 | 0 | delay bench, extracted dfe_phase |
| demux_word_order, bits out of place | 0 | 0 | 0 | 0 | clocking_tb, schematic |
| least margin of any demux stage, setup / hold (ps) | at least 50 | 122.7 / 92.0 | 154.3 / 91.6 | 97.9 / 58.9 | clocking_tb, schematic |
| dac_linearity_steps, worst slicer | at most 0.5 | 5.00 | 2.99 | 10.29 | dac bench, data slicers extracted |
| threshold_memory_steps, worst slicer | at most 0.5 | 0.18 | 0.54 | 0.22 | dac bench, data slicers extracted |
| idle_power, analog lane in the settled idle (mW) | at most 1.0 | 0.298 | 0.261 | 0.338 | idle bench, extracted dfe_phase |
| idle_power_hot, settled idle at ff, 105 C (mW) | at most 1.0 | | | 0.403 | idle_power bench, extracted dfe_phase |
| wake_settle (ns) / wake_within_sequencer_wait (ns) | at most 2048 / at least 0 | 60 / 1220 | 80 / 1200 | 48 / 1232 | idle bench, extracted dfe_phase |
| flow_routed, detailed-route violations | 0 | 0 | | | flow bench, OpenROAD on sky130hd |
| setup / hold slack at the slow cell corner (ns) | at least 0 | +0.154 / +0.261 | | | flow bench, ss_100C_1v60 with 5% derate |
| setup / hold slack at the fast cell corner (ns) | at least 0 | +1.404 / +0.151 | | | flow bench, ff_n40C_1v95 with 5% derate |
| lane deck CPU seconds a simulated bit | | 1.43 | 1.31 | 2.03 | lane bench |

The logic bench reported no failure in its 17 cases, no unknown output and a wake within 164 word clocks, the
coldstart wait margin was 218,658 ns at ss and the parked-host baseline 0.22% at ss. rx_logic routed on sky130hd
with 2,886 cells and 29,130 um2 of cells (flow bench, four cores). The five planted faults of signoff/imaro.toml and the layout fault of signoff/dfe_phase.toml were caught in the whole run. Every row that is not met, and
every row, cell and fault of the specification that is not built yet, stands in signoff/pending with its reason.

The lane rows run the whole transistor lane (every block of the data path as transistors, dfe_phase as its
extraction, the channel as its RLGC model) in ngspice. A run compares 254 bits after 40 settling bits, which proves
no low error rate: ngspice's devices are silent in transient, so the run holds no noise. The channel is the
project's own model and no compliance with a standard is claimed.

## Layout

dfe_phase is drawn by layout/dfe_phase.py with KLayout's Python module. It writes build/layout/dfe_phase.gds and
the picture below, and `make layout` then extracts the block with `signoff extract` and merges the extraction's
parallel unit devices (layout/merge_parallel.py) into the netlist that signoff/imaro.toml gives for dfe_phase, so
every bench that contains dfe_phase simulates the drawn block. The block measures 159.35 x 87.75 um (13,983 um2),
and its merged extraction carries 1,577.1 fF of capacitors (sum over the whole run's netlist). `signoff run signoff/dfe_phase.toml` finds no violation
in the kit's KLayout deck or in Magic's full rules and matches the layout to the schematic.

![dfe_phase](doc/img/dfe_phase_layout.png)

The picture is generated by layout/dfe_phase.py. The DAC arrays fill the lower part, with the reference capacitors
over the h1 arrays. The two strongarms stand mirrored above them, the buffers of rp and rn in a row between each
cross-coupled pair and its SR latch, the latches facing the mux in the middle, and the select gates, the retiming
latch and the enable logic upside down above the mux. A pmos equaliser between rp and rn, beside each strongarm's
load strip, completes their reset at ss, where the late fall of the buffer outputs left the regeneration nodes
6 mV apart and gave the threshold a memory of the last decision. Clock to selected decision for 20 mV at ss:

| Run | -40 C (ps) | 105 C (ps) |
|---|---|---|
| phase_delay deck, schematic (`signoff sim signoff/dfe_phase.toml phase_delay --corner ss --schematic`) | 286.0 | 321.3 |
| phase_delay deck, extracted (`signoff run signoff/dfe_phase.toml`, whole run) | 451.5 | 489.2 |
| delay bench, select pinned, schematic (`signoff sim signoff/imaro.toml delay --corner ss --schematic`) | 291.2 | 328.4 |
| delay bench, select pinned, extracted (whole run) | 453.7 | 480.5 |
| decision bench, select moving, schematic (`signoff sim signoff/imaro.toml decision --corner ss --schematic`) | 293.6 | 351.8 |
| decision bench, select moving, extracted (whole run) | 548.2 | 568.6 |

rx_logic goes through the stock OpenROAD flow on sky130hd (flow/, `make flow`). The picture below is drawn by
flow/picture.py from the flow's own GDS of the routed block.

![rx_logic routed](doc/img/rx_logic_routed.png)

## Sign-off

`signoff` is a tool that the project needs. It is installed on the design machines and is not part of this
repository. It runs the benches at the typical, slow and fast corners and holds each figure to the specification's
locked limits in signoff/imaro.limits.toml. Its last line is the verdict, and only SIGNOFF PASS is signed off.
SIGNOFF OPEN means that everything that failed stands in signoff/pending, which lists every row, cell and fault of
the specification not met or not built yet, each with its reason.

## Use

The test command, which CI runs on every landing, is:

```
make test
```

It runs the pytest suite, draws and extracts dfe_phase (`make layout`, which needs $PYTHON_EXE to name a Python
with the klayout module), then runs `signoff run` on each configuration in signoff/, and prints signoff/pending. The
lane alone at the typical corner runs with:

```
make lane
```

`make lane` draws and extracts dfe_phase in under a minute and then prints nothing until the lane bench ends,
about 16 minutes later on an idle machine and 26 minutes on a loaded one (975 CPU seconds at tt in the whole
run above). The bench writes each deck into
build/signoff/imaro.sim.lane/spec/lane/tt/ as it starts it, and its command.log there gains a line
`deck NAME at CORNER finished in N CPU s` as each deck ends: the DAC, pulse, noise and clock decks of the model, then
the training on Icarus, then the lane deck, which takes about half of the time. `.ci/run`, which ends in `make test`, took 51
minutes on eight cores and 327 CPU minutes in that run. `signoff run` prints nothing while it runs. Each bench's folder,
build/signoff/imaro/spec/BENCH/CORNER/, fills with its decks, logs and command.log in the same way, and a folder
whose command.log ends in printed figures is done.

The logic's OpenROAD flow alone (rx_logic on sky130hd through the stock flow at $FLOW_HOME, with the kit's slow
and fast Liberty) runs with:

```
make flow
```

The plots of the datasheet are drawn from the folders of a finished run, RUN being its spec folder (for example
build/signoff/imaro/spec):

```
make plots RUN=<folder>
```

`make venv` sets up the Python environment (numpy, scipy, matplotlib, scikit-rf, cocotb, pytest) from
requirements.txt. ngspice 45, Icarus Verilog, Yosys, OpenROAD with the stock flow at $FLOW_HOME, KLayout, the
sky130A PDK under $PDK_ROOT and `signoff` must be on the machine.

## Layout of the repository

| Folder | Contents |
|---|---|
| analog/ | one leaf subcircuit a file, and rx_lane.spice, the lane top that the decks include |
| channel/ | host_lane.spice, the host-lane channel model |
| benches/ | ngspice decks and the command benches (lane.py with the model and lane_2g5 benches, frontend.py, idle.py, dac.py, decision.py, slicer.py, logic.py, coldstart.py, park.py) |
| model/ | the lane model: PRBS, superposition, peak-distortion analysis, budgets, error-rate estimate, parameter set and the word-level lane |
| simulation/ | the ngspice runner, stimulus, waveform reading and measurements that the benches share |
| rtl/ | rx_logic in SystemVerilog: word stage, sequencer, offset calibration, adaptation, PRBS7 checker, registers |
| flow/ | the OpenROAD flow of rx_logic on sky130hd: config.mk, constraint.sdc, the corner-slack and post-CTS scripts, run.py (the flow bench) and picture.py |
| verif/ | the cocotb bench of rx_logic on Icarus around the word-level lane, its typical parameter set and the training entry |
| layout/ | dfe_phase.py, the drawing of dfe_phase, and merge_parallel.py, which merges parallel devices of its extraction |
| signoff/ | imaro.toml, the locked imaro.limits.toml, dfe_phase.toml for the drawn block and the pending list |
| doc/ | datasheet, design review, design notes, and plots.py, which draws the plots in doc/img from the folders of a run |
| tests/ | pytest cases; tests/cases holds inputs that the project writes |
