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

Figures come from a whole clean-clone run of the test command on this tree (signoff run). Lane
figures are from schematic transistors with the channel model, model figures from the model on block simulations of
schematic transistors, and none from an extracted layout. Eye openings are ones' lowest less zeros' highest.

| Row or figure | Limit | tt | ss | ff | Source |
|---|---|---|---|---|---|
| channel_loss, loss at 1 GHz with pads (dB) | at least 14.0 | 14.27 | 14.27 | 14.27 | channel bench, channel model |
| channel_fext_near / channel_fext_far at 1 GHz (dB) | at least -36.0 | -35.31 / -35.71 | same | same | channel bench, channel model |
| channel_pulse_vs_s21, worst sample (% of peak) | at most 5 | 0.41 | 0.41 | 0.41 | channel bench, channel model |
| prbs_typical, bit errors in 254 bits, both aggressors | 0 | 0 | | | lane bench, schematic |
| lane bit errors at the other corners (schematic) | | | 0 | 33 | lane bench, schematic |
| prbs_bits_compared | at least 254 | 254 | 254 | 254 | lane bench, schematic |
| energy_per_bit (pJ) | at most 28 | 9.26 | 7.74 | 11.27 | lane bench, schematic |
| model_agreement (%) | at most 20 | 4.0 | 3.6 | 4.9 | lane bench, model against schematic |
| eye_height (mV) | at least 60 at ss | 205.2 | 279.6 | 121.2 | model bench, model |
| eye_width (UI) | at least 0.35 at ss | 0.67 | 0.71 | 0.56 | model bench, model |
| aggressor_cost (%) | at most 30 at ss | 29.9 | 27.2 | 36.9 | model bench, model |
| frontend_compression (dB), -40 C / 105 C | at most 1.0 at ss | | 0.323 / 0.209 | | frontend bench, schematic |
| frontend_cm_phase_margin, worst of -40, 27, 105 C (degrees) | at least 60 | 80.0 | 85.4 | 77.0 | frontend bench, schematic |
| frontend_saturation_margin, -40 C / 105 C (mV) | at least 100 at ss | | 128 / 143 | | frontend bench, schematic |
| frontend_power_down, worst temperature (uA) | at most 150 | 38.8 | 34.6 | 46.6 | frontend bench, schematic |
| logic_bench, logic_reset, wake_error_free | 0, 0, at most 256 | 0, 0, 164 | | | logic bench, model and Icarus |
| coldstart_wait_margin (us) | at least 0 | 320 | 219 | 423 | coldstart bench, schematic rx_term and channel model |
| parked_host_baseline (% of swing) | at most 1 | 0.14 | 0.22 | 0.08 | park bench, schematic rx_term and channel model |
| error_slicer_polarity, clear mismatches / judged | 0 | 3 / 190 | 20 / 197 | 1 / 193 | lane bench, schematic |
| dac_linearity_steps, worst slicer type | at most 0.5 | 212 | 198 (105 C) | 193 | dac bench, schematic |
| threshold_memory_steps, lower bound | at most 0.5 | 3.0 | 11.1 (105 C) | 2.5 | dac bench, schematic |
| decision_delay_schematic_ps, -40 C / 105 C | at most 400 at ss | | 376 / 407 | | dac bench, schematic |
| lane deck CPU seconds a simulated bit | | 1.80 | 1.68 | 2.03 | lane bench in a whole clean-clone run of the test command |

The ff lane fails with the codes that the logic trains on the model, and the slicer DACs miss their linearity,
memory and delay rows. Every row that is not met, and every row, cell and fault of the specification that is not
built yet (the slicer and idle benches, the flow, the 2.5 Gb/s lane, the drawn dfe_phase and its faults),
stands in signoff/pending with its reason.

The lane rows run the whole transistor lane (every block of the data path as schematic transistors, the channel
as its RLGC model) in ngspice. A run compares 254 bits after 40 settling bits, which proves no low error rate:
ngspice's devices are silent in transient, so the run holds no noise. The channel is the project's own model and
no compliance with a standard is claimed.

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

It runs the pytest suite, then `signoff run` on each configuration in signoff/, and prints signoff/pending. The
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
| signoff/ | imaro.toml, the locked imaro.limits.toml and the pending list |
| doc/ | datasheet, design review, design notes and plots |
| tests/ | pytest cases; tests/cases holds inputs that the project writes |
