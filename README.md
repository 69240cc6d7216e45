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

Figures marked CI come from a whole clean-clone run of the test command (32.4 minutes on eight cores, 186 CPU
minutes) on the tree before dfe_phase took its output inverters, skewed buffers and wider select gates. The
benches of the slicers, the DAC and the lane were not run again on the present dfe_phase. The others come from
single-bench runs (`signoff sim`) of the present cells, as marked. Lane figures
are from schematic transistors with the channel model, model figures from the model on block simulations of
schematic transistors. signoff/imaro.toml does not give dfe_phase its layout key yet, so its benches simulate the
schematic. The extracted figures come from runs with the key and the merged extraction given, and from
signoff/dfe_phase.toml.

| Row or figure | Limit | tt | ss | ff | Source |
|---|---|---|---|---|---|
| channel_loss, loss at 1 GHz with pads (dB) | at least 14.0 | 14.27 | 14.27 | 14.27 | channel bench, channel model, CI |
| channel_fext_near / channel_fext_far at 1 GHz (dB) | at least -36.0 | -35.31 / -35.71 | same | same | channel bench, channel model, CI |
| prbs_typical, bit errors in 254 bits, both aggressors | 0 | 0 | | | lane bench, schematic, CI |
| lane bit errors at the other corners (schematic) | | | 0 | 0 | lane bench, schematic, CI |
| energy_per_bit (pJ) | at most 28 | 11.22 | 9.51 | 13.36 | lane bench, schematic, CI |
| eye_height (mV) / eye_width (UI) | at least 60 / 0.35 at ss | 199.5 / 0.65 | 279.2 / 0.70 | 117.4 / 0.56 | model bench, model, CI |
| aggressor_cost (%) | at most 30 at ss | 31.4 | 27.2 | 38.6 | model bench, model, CI |
| model_agreement (%) | at most 20 | 5.5 | 0.5 | 4.9 | lane bench, model against schematic, CI |
| error_slicer_polarity, clear mismatches / judged | 0 | 0 / 189 | 0 / 198 | 0 / 196 | lane bench, schematic, CI |
| trained h1 and dlev codes | | 50, 67 | 62, 84 | 33, 58 | logic on the model, CI |
| data slicer h1 step near the lane's codes (mV a code) | | 2.34 | 2.17 | 2.50 | lane bench DAC deck, schematic, CI |
| bus common-mode swing (mV) | | 10.5 | 13.3 | 13.4 | lane bench, schematic, CI |
| frontend_compression (dB), -40 C / 105 C | at most 1 at ss | | 0.322 / 0.209 | | frontend bench, schematic, CI |
| frontend_cm_phase_margin, worst of -40, 27 and 105 C (deg) | at least 60 | 80.0 | 85.4 | 77.0 | frontend bench, schematic, CI |
| frontend_power_down, worst temperature (uA) | at most 150 | 69.7 | 61.0 | 83.1 | frontend bench, schematic, CI |
| offset_after_trim, worst / sigma of 30 samples (mV) | at most 10 | 4.1 / 1.6 | 4.6 / 1.6 | 3.9 / 1.5 | slicer bench, schematic; tt CI, ss and ff single runs |
| offset_before_trim, worst / sigma of 30 samples (mV) | reported | 55.4 / 25.9 | 69.9 / 24.3 | 72.9 / 24.9 | slicer bench, schematic; tt CI, ss and ff single runs |
| trim_range / h1_range (mV) | at least 50 / 100 | 143.7 / 291.7 | 136.7 / 275.5 | 150.9 / 308.7 | slicer bench, schematic, CI |
| r1_pattern_errors, decisions lost in 18 | 0 | 0 | 0 | 0 (hold case also 0) | decision bench, schematic, CI |
| decision bench, clock to selected decision for 20 mV (ps), -40 C / 105 C | | | 291.5 / 347.2 | | decision bench, schematic, single run |
| decision_delay, the same on the extraction (ps), -40 C / 105 C | at most 700 at ss | | 536.4 / 491.2 | | decision bench, extracted dfe_phase, single run |
| decision_delay_schematic_ps, delay deck (ps), -40 C / 105 C | at most 400 at ss | 240.2 | 283.6 / 319.5 | 186.1 | delay bench, schematic, single runs |
| latch_double_low_cycles | 0 | 0 | 0 | 0 | delay bench, schematic, single runs |
| lane bit errors on the extracted dfe_phase | | 0 | 13 | not run | lane bench, extracted dfe_phase before the buffer row, single runs (doc/notes.md) |
| dac_linearity_steps, worst slicer type | at most 0.5 | 15.1 | 13.4 | 40.0 or more | dac bench, schematic, CI |
| threshold_memory_steps | at most 0.5 | 0.51 | 0.91 or more | 0.49 | dac bench, schematic, CI |
| lane deck CPU seconds a simulated bit | | 1.37 | 1.26 | 1.95 | lane bench, CI, eight cores fully loaded |

The logic bench reported no failure, no unknown output and a wake within 164 word clocks (CI), the coldstart wait
margin was 319,621 ns at tt and the parked-host baseline 0.22% at ss (CI). The four planted faults of signoff/imaro.toml and the layout fault of signoff/dfe_phase.toml were all caught (CI).
Every row that is not met, and every row, cell and fault of the specification that is not built yet, stands in
signoff/pending with its reason.

The lane rows run the whole transistor lane (every block of the data path as schematic transistors, the channel
as its RLGC model) in ngspice. A run compares 254 bits after 40 settling bits, which proves no low error rate:
ngspice's devices are silent in transient, so the run holds no noise. The channel is the project's own model and
no compliance with a standard is claimed.

## Layout

dfe_phase is drawn by layout/dfe_phase.py with KLayout's Python module. It writes build/layout/dfe_phase.gds and
the picture below, and `make layout` then extracts the block with `signoff extract` and merges the extraction's
parallel unit devices (layout/merge_parallel.py) into the netlist that signoff/imaro.toml gives for dfe_phase, so
every bench that contains dfe_phase simulates the drawn block. The block measures 158.00 x 87.75 um (13,864.5 um2)
with 1,565.5 fF of wiring. `signoff run signoff/dfe_phase.toml` finds no violation in the kit's KLayout deck or in
Magic's full rules and matches the layout to the schematic.

![dfe_phase](doc/img/dfe_phase_layout.png)

The picture is generated by layout/dfe_phase.py. The DAC arrays fill the lower part, with the reference capacitors
over the h1 arrays. The two strongarms stand mirrored above them, the buffers of rp and rn in a row between each
cross-coupled pair and its SR latch, the latches facing the mux in the middle, and the select gates, the retiming
latch and the enable logic upside down above the mux. Clock to selected decision for 20 mV at ss:

| Run | -40 C (ps) | 105 C (ps) |
|---|---|---|
| phase_delay deck, schematic (`signoff sim signoff/dfe_phase.toml phase_delay --corner ss --schematic`) | 282.6 | 316.2 |
| phase_delay deck, extracted (`signoff run signoff/dfe_phase.toml`) | 435.2 | 474.2 |
| decision bench, schematic (`signoff sim signoff/imaro.toml decision --corner ss --schematic`) | 291.5 | 347.2 |
| decision bench, extracted (`signoff sim signoff/imaro.toml decision --corner ss`) | 435.1 | 486.4 |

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

`make venv` sets up the Python environment (numpy, scipy, matplotlib, scikit-rf, cocotb, pytest) from
requirements.txt. ngspice 45, Icarus Verilog, Yosys, the sky130A PDK under $PDK_ROOT and `signoff` must be on the
machine.

## Layout of the repository

| Folder | Contents |
|---|---|
| analog/ | one leaf subcircuit a file, and rx_lane.spice, the lane top that the decks include |
| channel/ | host_lane.spice, the host-lane channel model, and the script that plots it |
| benches/ | ngspice decks and the command benches (lane.py with the model bench, frontend.py, dac.py, decision.py, logic.py, coldstart.py, park.py) |
| model/ | the lane model: PRBS, superposition, peak-distortion analysis, budgets, error-rate estimate, parameter set and the word-level lane |
| simulation/ | the ngspice runner, stimulus, waveform reading and measurements that the benches share |
| rtl/ | rx_logic in SystemVerilog: word stage, sequencer, offset calibration, adaptation, PRBS7 checker, registers |
| verif/ | the cocotb bench of rx_logic on Icarus around the word-level lane, its typical parameter set and the training entry |
| layout/ | dfe_phase.py, the drawing of dfe_phase, and merge_parallel.py, which merges parallel devices of its extraction |
| signoff/ | imaro.toml, the locked imaro.limits.toml, dfe_phase.toml for the drawn block and the pending list |
| doc/ | datasheet, design review, design notes and plots |
| tests/ | pytest cases; tests/cases holds inputs that the project writes |
