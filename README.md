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

RESULTS_TABLE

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
