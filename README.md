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

Figures marked CI come from a whole clean-clone run of the test command on this tree's cells and benches, with
the earlier, shorter bench time-outs, read before the model, dac and slicer benches had finished. The other
figures come from single-bench runs (`signoff sim`) of the same cells unless marked. Lane figures are from
schematic transistors with the channel model, model figures from the model on block simulations of schematic
transistors. dfe_phase's SR latch, mux and retiming latch changed after the whole run, and only the decision bench,
the delay bench and the phase_delay deck were run again at ss on the new cell. The decision_delay row comes from the
extracted layout of dfe_phase, which every bench of signoff/imaro.toml now simulates.

| Row or figure | Limit | tt | ss | ff | Source |
|---|---|---|---|---|---|
| channel_loss, loss at 1 GHz with pads (dB) | at least 14.0 | 14.27 | 14.27 | 14.27 | channel bench, channel model |
| channel_fext_near / channel_fext_far at 1 GHz (dB) | at least -36.0 | -35.31 / -35.71 | same | same | channel bench, channel model |
| prbs_typical, bit errors in 254 bits, both aggressors | 0 | 0 | | | lane bench, schematic, CI |
| lane bit errors at the other corners (schematic) | | | 0 | 0 | lane bench, schematic, CI |
| energy_per_bit (pJ) | at most 28 | 11.15 | 9.45 | 13.28 | lane bench, schematic, CI |
| model_agreement (%) | at most 20 | 2.3 | 3.8 | 4.2 | lane bench, model against schematic, CI |
| error_slicer_polarity, clear mismatches / judged | 0 | 0 / 191 | 1 / 197 | 0 / 193 | lane bench, schematic, CI |
| trained h1 and dlev codes | | 52, 67 | 61, 84 | 36, 55 | logic on the model, CI |
| data slicer h1 step near the lane's codes (mV a code) | | 2.33 | 2.20 | 2.46 | lane bench DAC deck, schematic |
| offset_after_trim, worst of 30 samples (mV) | at most 10 | 40.6 (5 of 30 over 10, CI) | | 4.1 (single run before the equaliser) | slicer bench, schematic |
| offset_before_trim, worst of 30 samples (mV) | reported | | | 61.1 | slicer bench, schematic, single run before the equaliser |
| trim_range / h1_range (mV) | at least 50 / 100 | 143 / 292 | 137 / 275 | 151 / 311 (single run before the equaliser) | slicer bench, schematic, tt and ss CI |
| r1_pattern_errors, decisions lost in 18 | 0 | | 0 | 0 (hold case also 0) | decision bench, extracted dfe_phase |
| decision_delay, clock to selected decision for 20 mV (ps) | at most 700 at ss, extracted | | 575 / 558 | 328 / 340 | decision bench, extracted dfe_phase, -40 C / 105 C |
| decision_delay_schematic_ps, delay deck (ps) | at most 400 at ss | | 334 / 344 (-40 C / 105 C) | | delay bench at ss, schematic; the bench cannot yet probe the extraction |
| lane bit errors on the extracted dfe_phase | | 0 | 13 | | lane bench, extracted dfe_phase (doc/notes.md) |
| latch_double_low_cycles | 0 | | 0 | | delay bench at ss, schematic |
| dac_linearity_steps, worst slicer type | at most 0.5 | 38.6 (error slicer A) | 5.6 | | dac bench, schematic, CI |
| threshold_memory_steps | at most 0.5 | 0.73 (error slicer A) | 0.41 | | dac bench, schematic, CI |
| lane deck CPU seconds a simulated bit | | 2.07 | 2.01 | 2.37 | lane bench in the CI run, eight cores fully loaded |

The earlier rows of this table (front end, logic, coldstart, park, model eye) are unchanged by the slicer change
in their design and were last read in the previous whole run: eye_height 205.2 / 279.6 / 121.2 mV, eye_width
0.67 / 0.71 / 0.56 UI, aggressor_cost 29.9 / 27.2 / 36.9%, frontend_compression 0.323 / 0.209 dB at ss, common-mode
phase margin 80.0 / 85.4 / 77.0 degrees; the front end's power-down current rose to 59.7 uA at ss with the new
rx_bias loop (frontend bench, ss, schematic). Every row that is not met, and every row, cell and fault of the
specification that is not built yet, stands in signoff/pending with its reason.

The lane rows run the whole transistor lane (every block of the data path as schematic transistors, the channel
as its RLGC model) in ngspice. A run compares 254 bits after 40 settling bits, which proves no low error rate:
ngspice's devices are silent in transient, so the run holds no noise. The channel is the project's own model and
no compliance with a standard is claimed.

## Layout

dfe_phase is drawn by layout/dfe_phase.py with KLayout's Python module. It writes build/layout/dfe_phase.gds and
the picture below, and `make layout` then extracts the block with `signoff extract` and merges the extraction's
parallel unit devices (layout/merge_parallel.py) into the netlist that the lane's benches simulate. The block
measures 148.68 x 87.75 um (13,047 um2) with 1,525 fF of wiring. `signoff run signoff/dfe_phase.toml` finds no
violation in the kit's KLayout deck or in Magic's full rules and matches the layout to the schematic (296 devices,
31 ports).

![dfe_phase](doc/img/dfe_phase_layout.png)

The DAC arrays fill the lower part, with the reference capacitors over the h1 arrays. The two strongarms stand
mirrored above them, each with its SR latch facing the mux in the middle, and the select logic and retiming latch
lie upside down above the mux. Clock to selected decision for 20 mV at ss:

| Run | -40 C (ps) | 105 C (ps) |
|---|---|---|
| phase_delay deck, schematic | 333.7 | 341.9 |
| phase_delay deck, extracted (`signoff run signoff/dfe_phase.toml`) | 562.3 | 543.9 |
| decision bench, schematic (`signoff sim signoff/imaro.toml decision --corner ss --schematic`) | 345.2 | 394.4 |
| decision bench, extracted (`signoff sim signoff/imaro.toml decision --corner ss`) | 575.4 | 557.7 |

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
