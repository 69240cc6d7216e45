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

Figures come from the pre-landing runs of `make test` (signoff run, whole) on this tree's benches. All lane
figures are from schematic transistors with the channel model, none from the model or an extracted layout. The
lane bench prints eye openings as ones' lowest less zeros' highest (mVppd).

| Row or figure | Limit | tt | ss | ff | Source |
|---|---|---|---|---|---|
| channel_loss, loss at 1 GHz with pads (dB) | at least 14.0 | 14.27 | 14.27 | 14.27 | channel bench, channel model |
| channel_fext_near / channel_fext_far at 1 GHz (dB) | at least -36.0 | -35.31 / -35.71 | same | same | channel bench, channel model |
| channel_pulse_vs_s21, worst sample (% of peak) | at most 5 | 0.41 | 0.41 | 0.41 | channel bench, channel model |
| prbs_typical, bit errors in 254 bits, both aggressors | 0 | 0 | | | lane bench, schematic |
| lane bit errors at the other corners (schematic) | | | 0 | about 56 (22%) | lane bench, schematic |
| prbs_bits_compared | at least 254 | 254 | 254 | 254 | lane bench, schematic |
| energy_per_bit (pJ) | at most 28 | 8.97 | 7.56 | | lane bench, schematic |
| eye at the slicer input, h1 removed, best phase (mVppd) | | 344 | 455 | | lane bench, schematic |
| the same at the sampling phase, and without the DFE (mVppd) | | 160, -34 | 228, 5 | | lane bench, schematic |
| parked_host_baseline (% of swing) | at most 1 | 0.14 | 0.22 | 0.08 | park bench, schematic rx_term and channel model |
| error_slicer_polarity, clear mismatches / judged | 0 | 0 / 193 | 26 / 199 | | lane bench, schematic |

The ff lane fails: in the last pre-landing run about 22% of the compared bits were wrong at the best latency, and
its cause is not found yet. Every row that is not met, and every row, cell and fault of the specification that is
not built yet (the model, the slicer, frontend, decision and idle benches, the logic, the flow, the drawn dfe_phase
and the planted faults), stands in signoff/pending with its reason.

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
requirements.txt. ngspice 45, the sky130A PDK under $PDK_ROOT and `signoff` must be on the machine.

## Layout of the repository

| Folder | Contents |
|---|---|
| analog/ | one leaf subcircuit a file, and rx_lane.spice, the lane top that the decks include |
| channel/ | host_lane.spice, the host-lane channel model, and the script that plots it |
| benches/ | ngspice decks and the command benches (lane.py, park.py) with their post scripts |
| model/ | Python: PRBS, stimulus, waveform reading, measurements and the superposition of pulse responses |
| signoff/ | imaro.toml, the locked imaro.limits.toml and the pending list |
| doc/ | datasheet, design review, design notes and plots |
| tests/ | pytest cases; tests/cases holds inputs that the project writes |
