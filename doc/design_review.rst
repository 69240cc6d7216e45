Design review
=============

The plan was reviewed before design work by reviewers who had no part in it and were given only the
specification and the plan. They worked cases by hand and reported faults that they could show. A second
reading of the plan later added cases C1 to C4. The plan was fixed where a case held, and no limit was eased.
The status column gives the state of the design in this tree, and the last column names the test or run that
covers the case. A case whose part is not built yet is on signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 30 30 12

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Status
   * - R1
     - The selected decision came from a transparent mux whose select, the other phase's decision, changes one
       UI later. With h0 = 140 mV and h1 = 80 mV, bits 1, 0, 0 lose the middle bit whenever abs(y) < h1 and
       the bit two back differs.
     - serious
     - A latch after each mux, transparent while its own clock is low, holds d. The d of one phase steers the
       other phase's mux and feeds the demux. The mux output settles within 850 ps of its clock edge.
     - decision bench, rows r1_pattern_errors at every corner and hold_case_errors at ff, -40 C (inputs up
       to 400 mV); lane bench at every corner, sampling at the CDR lock point
     - met on the schematic: no decision lost in 18 at tt, ss (-40 C and 105 C) and ff, none in 18 in the
       hold case, and the mux output settled within 610 ps (decision bench runs)
   * - R2
     - In rx_gain at ss, 1.71 V, -40 C, an NMOS follower with its body at vss leaves the transimpedance pair
       without headroom. The chain as first drawn needs about 1.9 V.
     - serious
     - Every device of rx_gain keeps 100 mV of Vds above Vdsat at the peaks of a 500 mVppd input at ss,
       1.71 V, both -40 C and 105 C.
     - frontend bench, row frontend_saturation_margin at ss, -40 C and 105 C, beside frontend_compression
     - met: 128 mV at ss, -40 C and 143 mV at ss, 105 C (frontend bench, schematic)
   * - R3
     - A DAC unit current mirrored from iref gives a step that falls with the slicer gm, so a 6-bit h1 code
       reaches only 89 to 104 mV at ff, -40 C and a 7-bit dlev falls below the largest main cursor.
     - serious
     - The threshold is the difference of two reference lines into a reference pair equal to the input pair,
       so no gm enters the step. The lines hang from unit poly resistors and the unit current comes from a loop
       in rx_bias that holds a quarter of vdd across twelve units of the same resistor, so the step is a fixed
       fraction of vdd. h1 has 7 bits and dlev 8 bits.
     - dac bench code sweep at every corner; lane bench DAC deck near the lane's codes; slicer bench rows
       h1_range and trim_range
     - fixed: data slicer step 2.33 mV at tt, 2.20 mV at ss and 2.46 mV at ff, error slicer h1 step within 3%
       of the data slicers' (lane bench DAC decks, schematic)
   * - R4
     - The error slicer decides near dlev + h1, where its pair is compressed, so sign-sign LMS settles on an
       h1 code that cancels only 0.8 of h1.
     - serious
     - Threshold against code stays within half a step of a straight line over every slicer's whole range.
       The reference pair sees the same compression as the input pair, so the balance holds at large
       thresholds as long as both pairs stay out of saturation.
     - dac bench, row dac_linearity_steps (worst deviation from a least-squares line, every slicer type)
     - open: over their whole range the data slicers deviate by 1.1 to 3.2 steps and the error slicers by 4 to
       40 steps at tt, ss and ff (dac bench, schematic), because the error slicers keep part of their last
       decision at large codes and the reference pair kicks its own lines; a copy of the cells with tail
       equalisers, stronger resets and 1 pF lines gave 1.17 steps at tt, 1.37 at ss and 2.49 at ff; the row
       stands in signoff/pending
   * - R5
     - Idle kept one clock buffer running beside an unlisted vcm divider, about 2.3 mW against 1.0 mW.
       Gating that buffer instead would stop the word clock.
     - serious
     - clk_div has its own ungated ck0 buffer. Both clk_buf are gated at their inputs by a retimed enable.
       ck500 and ck250 stop in idle.
     - idle bench (row idle_power); clocking_tb checks the gating for runt pulses
     - fixed: 0.31, 0.27 and 0.35 mW at tt, ss and ff (idle bench, extracted dfe_phase)
   * - R6
     - The DAC unit gates put about 22 pF on ib_dac. Grounded in idle, the line takes about 1.5 us to settle
       after wake, past the sequencer's wait.
     - serious
     - The ib_dac gates stay charged in idle and the branches are cut at their drains.
     - idle bench wake deck (rows wake_settle, wake_within_sequencer_wait)
     - fixed: every line settles within 80 ns at every corner, after a short and a long idle (idle bench)
   * - R7
     - The coupling capacitors take their charge from the drivers' first bit at the operating point, so the
       pads start far from their mean and every lane run fails.
     - serious
     - Every driver starts at its pattern mean until its first bit. The lane bench fails a run whose mean pad
       differential over the compared bits exceeds 1% of the swing.
     - lane bench mean check at every corner; tests/test_measure.py runs the case in tests/cases that starts a
       driver on a bit level and must fail
     - fixed
   * - R8
     - Measuring wake by running the lane past 2048 ns costs about 77 CPU minutes a corner.
     - moderate
     - Idle power over 50 ns with clocks at the pins, and wake on a deck of rx_bias and its loads.
     - idle bench; the lane bench prints its CPU seconds
     - the decks are built as planned; the idle bench takes 730 to 1,660 CPU seconds a corner against the 120 s planned
   * - R9
     - The front-end bench loaded the slicer bus with four slicers where the lane has six.
     - moderate
     - The lane top carries six slicers on the bus, and the pulse-response deck is the lane top without its
       demultiplexers and divider, which do not load the bus.
     - frontend bench, with both dfe_phase and both err_slicer on the bus and clocked through clk_buf; the
       model's pulse deck is the lane top without its demultiplexers and divider
     - fixed
   * - R10
     - The agreement row compared the budgeted peak-distortion eye with a noiseless transistor run, a 24% gap
       with both figures right.
     - moderate
     - For that row the model superposes its pulses on exactly the run's sequences and phases, with no budget
       deductions.
     - lane bench, row model_agreement at tt; tests of the eye measurement and of the superposition
     - fixed
   * - R11
     - A dlev or h1 code pinned at the end of its range stops adaptation without a flag.
     - moderate
     - 64 consecutive updates that push a code past an end of its range raise adapt_fail. h1 resting at
       zero is a legal result, because the unsigned code cancels no negative h1.
     - logic bench, cases adapt_fail_dlev (h0 beyond dlev's range), adapt_h1_zero, adapt_h1_negative and
       adapt_stalled_h1_zero
     - fixed
   * - C1
     - At power-up vcm charges both coupling capacitors through the divider, about a millisecond with 100 nF,
       while calibration takes microseconds, so the slicers are trimmed against a dead front end.
     - serious
     - The sequencer must wait for vcm after power-up before calibration, and a cold-start run of rx_term with
       discharged coupling capacitors sets that wait.
     - coldstart bench, row coldstart_wait_margin: the RTL's power-up wait of 131,072 word clocks against the
       time for the pad common mode to come within 5 mV of vcm (730 us at tt, 830 us at ss, schematic rx_term
       and channel model)
     - fixed
   * - C2
     - A host that parks its output during idle charges the coupling capacitors to the full swing. With 100 nF
       the baseline is still 326 mV at the pads 2048 ns after wake.
     - serious
     - Coupling capacitors of 3.3 nF (about 0.33 us). The 4.7 nF first tried left 1.13% of the swing at ss.
     - park bench, row parked_host_baseline: both parked levels against a run that never parked, at every
       corner
     - fixed
   * - C3
     - No row checks the error slicers on transistors, and the polarity of hsign and e was undefined. With
       opposite readings in circuit and logic, h1 runs to the top of its range while every row passes.
     - serious
     - hsign = 1 adds h1 to dlev and e = 1 means the input lies above the threshold. The lane bench compares
       rx_err bit by bit with the sampled slicer input less the intended threshold.
     - lane bench, row error_slicer_polarity (figure lane.error_slicer_mismatches) at every corner
     - polarity defined and met at tt (0 of 193); row pending, because at ss 26 of 199 decisions miss the
       threshold that a straight DAC curve would give
   * - C4
     - The drawn block is never signed off as layout, so rows labelled as extracted can pass on the
       schematic.
     - serious
     - A configuration of kind analog for dfe_phase, and decision and every-corner lane benches that load its
       extracted netlist and fail when it is missing.
     - signoff/dfe_phase.toml (DRC, LVS, extraction, row phase_delay); signoff/imaro.toml gives dfe_phase its
       layout, so every bench of the lane simulates the extraction; rows decision_delay and prbs_every_corner
     - built: decision_delay met on the extraction at ss (decision bench); the lane at ss on the extraction makes
       13 errors in 254 bits, so prbs_every_corner stands in signoff/pending

Review of the first lane
------------------------

The first transistor lane was reviewed by reading every leaf netlist and the waveforms of a clean-clone run of the
test command, with operating-point runs of single devices and of rx_bias. Each finding was checked against a
simulation or a charge count before it was taken. No limit was eased.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 30 30 12

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Status
   * - L1
     - rx_gain's common-mode loop oscillated. In the whole lane the slicer-bus common mode swung 0.87 to 1.40 V
       at tt and 0.82 to 1.55 V at ff, because the 1 pF pole on cmfb was followed by the level-shift node and
       cm_sense.
     - critical
     - The loop still sets the level-shift current, because no other node covers the 0.48 V that the
       transimpedance gates move over corners. Its compensation is 2.4 pF in series with 2.3 kohm, a zero on the
       level-shift pole built of the same resistor and capacitor types, and the amplifier is smaller and faster.
     - frontend bench, row frontend_cm_phase_margin (at least 60 degrees at every corner, at -40, 27 and 105 C);
       the lane bench prints cm_swing_mv over the compared bits
     - fixed: 77.0 degrees worst (ff, -40 C); lane common-mode swing 24 mV at tt and ss (schematic)
   * - L2
     - DAC units carried 4.3 uA where 2 uA was planned, and units of different bits carried 3.69 to 4.33 uA,
       because the ib_dac diode and the bit switches differed from the unit.
     - serious
     - Every bit is 2^k identical unit cells (unit, enable switch at its drain, two steering switches), and the
       ib_dac diode is 256 such cells with their switches closed.
     - dac bench code sweep at every corner
     - fixed by construction; the current of each bit was not measured on its own
   * - L3
     - vh could not drive the dump gates, so the DAC current flowed through the reset devices and the threshold
       depended on the input's history.
     - serious
     - The DAC current no longer reaches the integration nodes. It flows steadily into the reference lines,
       whose difference drives the reference pair. A NOR SR latch behind inverters replaced the NAND latch,
       whose state loaded rp and rn and gave 15 mV of hysteresis.
     - dac bench, row threshold_memory_steps (slow and fast ramp, 16 ones, 16 zeros), at the error slicers'
       trained dlev
     - partly: 0.16 steps for the data slicers and 0.51 for error slicer A at tt (dac bench, schematic); the
       memory of the last decision grows with the code (see S1)
   * - L4
     - rx_gain's common-mode amplifier drew about 0.42 mA in power-down because the outputs floated to vdd.
     - serious
     - A PMOS header opens the amplifier's supply and an NMOS foot cuts its reference divider in power-down.
     - frontend bench, row frontend_power_down at every corner
     - fixed: 33.9 to 46.6 uA for rx_term, rx_ctle, rx_gain and rx_bias together, the amplifier's header under
       3 nA (schematic)
   * - L5
     - The StrongARM resolved in 250 to 300 ps at tt with its DAC load, and both SR-latch inputs could fall
       together.
     - serious
     - Clock to mux output within 400 ps for 20 mV at ss, both temperature ends, with both latch inputs never
       low together.
     - dac bench, rows decision_delay_target_ps and latch_double_low_cycles; decision bench with both
       phases running, whose row decision_delay comes with the drawn block
     - met on the schematic: no double-low cycle and 334 ps at ss, -40 C and 345 ps at ss, 105 C (delay bench,
       schematic, whole clean-clone run); on the extracted block the decision bench gives 575 ps at ss, -40 C
       and 558 ps at ss, 105 C; signoff/imaro.toml does not give dfe_phase its layout key yet, and the delay
       bench cannot yet probe the extraction
   * - L6
     - A lane bench run cost 1,670 to 2,425 CPU seconds a corner on the Sparse 1.3 solver.
     - serious
     - KLU in every transient deck (never with .noise); the lane bench prints the lane deck's CPU seconds a
       simulated bit.
     - lane bench figure lane_cpu_per_bit_s
     - fixed: 1.37 CPU seconds a simulated bit at tt in a whole clean-clone run of the test command, where every
       bench shares the eight cores (1.26 at ss, 1.95 at ff), with the lane deck at reltol 3e-3 and a 30 ps
       largest step (notes, Lane deck tolerances)

Review of the reference-line slicers
------------------------------------

The slicers were redrawn with reference pairs and reference lines (notes, Slicer thresholds from reference
lines). The change was reviewed like the plan, by a reviewer who had no part in it and got only the
requirements and the three netlists (dfe_phase, err_slicer, rx_bias at an intermediate version with 300 uA
error-slicer tails). The reviewer ran about 350 schematic simulations at tt, ss and ff, both temperature ends,
and reported seven faults, each with its failing case.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 30 30 12

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Status
   * - S1
     - At h1 + offset code 70 the data slicer alternates over a band of 5.5 mV at tt (6.5 mV at ss, -40 C),
       because sp and sn are still 30 mV below vdd at the clock edge and differ by 2.5 to 3 mV with the last
       decision.
     - serious
     - Reset devices of w = 2 on sp and sn and a PMOS equaliser between them, in both cells; the reviewer's
       copy with these showed no band at tt and ss, -40 C.
     - dac bench memory deck (row threshold_memory_steps), slow ramp band counted as spread
     - partly: the floating tails and sp and sn still keep part of the last decision, and error slicer A
       alternates over 1 mV of a slow ramp at 260 mV (dac bench, tt, schematic)
   * - S2
     - The DAC step moved by -10.4% at ss, -40 C and +12.8% at ff, 105 C from tt, against the 10% aim. The
       step is vdd/768 by design (5% with the supply), the copy device of rx_bias ran at 0.34 V against 1.28 V
       of drain on the replica device, and the loop's tail was in triode at ss, -40 C.
     - serious
     - A low-threshold input pair keeps the loop's tail out of triode. The step over the unit resistor is then
       0.93 to 0.97 of vdd/768 at every corner (operating point of rx_bias). Replica and copy devices at l = 4
       brought that to 0.96 to 0.98 but slowed the loop, so the thresholds drifted by over 10 mV in the first
       60 ns of the dac bench's memory deck, and they stay at l = 1.
     - lane bench DAC deck at every corner; slicer bench h1_range
     - partly: the supply's 5% stays by design, and the threshold gain of S4 adds to it
   * - S3
     - A code meant 2.73 mV on the data slicers and 2.50 mV on the error slicers at ff, 105 C, so adaptation
       over-cancels h1 by about 9 mV at 100 mV.
     - serious
     - The error slicer's StrongARM is now equal to the data slicers' (2 um pairs, 600 uA tails), so both
       have the same threshold gain and sample at the same instant.
     - lane bench, error-slicer and data-slicer steps of the DAC deck; row error_slicer_polarity
     - fixed in the cells; not rerun by the reviewer
   * - S4
     - The reference lines sit 46 mV below to 13 mV above the bus common mode over the corners, and the tail
       devices fall into triode within 75 ps of the clock edge, so the threshold gain reaches 1.09 at ff,
       105 C (1.011 with the bus moved onto the lines).
     - moderate
     - Not fixed. The lines' common mode is a fixed fraction of vdd like rx_gain's reference, but the
       loop and resistor drops differ.
     - dac bench code sweep; lane bench DAC deck
     - open
   * - S5
     - Devices multiplied by m carried the mismatch of one unit, because the kit scales mismatch by its own
       mult parameter. Line offset sigma was 22 mV against 6.3 mV.
     - serious
     - mult equal to m on every multiplied device of every cell.
     - slicer bench mismatch run (rows offset_after_trim, offset_before_trim)
     - fixed
   * - S6
     - A unit of w 0.42, l 1 has 14% current sigma, so the h1 DAC's midscale step has a sigma of 1.9 steps and
       can be non-monotonic.
     - moderate
     - Not fixed. A unit of w 1, l 4 would give about 0.6 steps at about ten times the unit area and gate
       load on ib_dac.
     - slicer bench mismatch run
     - open
   * - S7
     - The six slicers take 4.81 mW at tt, against the plan's 3.0 mW. The static line and tail-bias currents
       alone are 3.8 mW.
     - moderate
     - Not fixed; energy per bit stays under the specification's 28 pJ.
     - lane bench, row energy_per_bit
     - open

Review of the drawn block and the logic
---------------------------------------

The drawn dfe_phase and the logic were reviewed like the plan, by reading the netlists, the layout script and the
RTL, and by runs in copies of the project: the decision and phase_delay benches on the merged extraction with
groups of wiring capacitors removed, a demux that captures on the falling edge, and the stock OpenROAD flow on
rx_logic at its slow and fast corners with a 5% derate.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 30 30 12

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Status
   * - D1
     - The demux took d on the rising edge that closes dfe_phase's retiming latch. On the extraction at ss d
       settled up to 1,059 ps after its edge, and the lane at ss lost 13 of 254 bits, 12 of them ones read as
       zeros.
     - critical
     - demux_1to4 captures on the falling edge of its phase clock, half a period after the retiming latch has
       closed. err_slicer has a retiming latch like dfe_phase's, and clk_div clocks its dividers on the rising
       edge of ck0, so the ck500 edges fall between the two phases' capture outputs.
     - decision bench rows capture_errors (every corner), capture_setup (ss, -40 C and 105 C) and capture_hold
       (ff); clocking_tb rows demux_word_order and the setup and hold of every demux stage; lane bench,
       prbs_every_corner; fault demux_capture_edge
     - fixed: no bit lost at the capture at tt, ss and ff on the extraction, capture setup 549.7 ps
       at ss (105 C) and hold 98.4 ps at ff, -40 C (decision bench); every demux stage keeps 58.9 ps or more and
       no word bit is out of order at any corner (clocking_tb, schematic); the lane made no error in 254 bits at
       tt, ss and ff on the extraction (lane bench); all in a whole clean-clone run
   * - D2
     - The drawing added about 200 ps at ss to clock to decision, about 150 ps of it on rp, rn and their
       buffers, 50 ps from 1.04 fF of rp-rn coupling alone.
     - serious
     - The rp and rn buffers stand in a row of their own between the cross-coupled pair and the SR latch, rp
       and rn run to them without a parallel run, and the buffers are skewed for the timed rising edge.
     - phase_delay row of signoff/dfe_phase.toml, decision_delay and decision_delay_target_ps on the
       extraction
     - partly: the extracted delay fell from 562.3 / 543.9 to 435.2 / 474.2 ps at ss (-40 C / 105 C,
       phase_delay), which meets the specification's 700 ps but is still about 1.5 times the schematic's 282.6 /
       316.2 ps, against the aim of 20%; rp-rn coupling fell from 1.04 to 0.66 fF; the rp-rn equaliser added
       later for the threshold memory brought it to 451.5 / 489.2 ps extracted against 286.0 / 321.3 ps on the
       schematic (phase_delay, whole run and --schematic); decision_delay_target_ps (400 ps) stands in
       signoff/pending
   * - D3
     - With the select switching, s reached 90% about 370 ps after sel at ss, -40 C, while m sat at 0.84 to
       0.96 V. The phase_delay row pins the select and cannot see it.
     - serious
     - Select NANDs of two 2 um stacks with 4 um pull-ups and a 2 / 4 um sb inverter, drawn over the mux.
     - decision bench figures d_delay_switching_ps, select_to_s_ps and select_to_sb_ps beside the pinned
       delay
     - partly: s crosses half supply 159 ps and sb 217 ps after sel at ss, -40 C on the extraction
       (against about 350 ps and more before), short of the aim of about 100 ps; s and sb reach 90% 236 and
       258 ps after sel, and clock to mux output with the select moving is 438.3 / 495.9 ps at ss, -40 C / 105 C
       (decision bench, extracted, whole run)
   * - D4
     - Only the 0.42 um keepers held q while the StrongARM reset, and charging m pulled q from 1.71 to 1.42 V
       at ss.
     - moderate
     - The SR latch nodes are ql and qb, and q, which feeds the mux, is a static inverter from qb.
     - decision bench figures q_high_min_v and q_low_max_v while the retiming latch is transparent
     - fixed: q holds at least 1.553 V high at ss, 105 C and 1.578 V at -40 C while the retiming latch is
       transparent, inside 10% of the rail with little margin (deck of two cross-coupled phases, extracted)
   * - D5
     - The decision bench judged d at instants of its own and printed r1_errors = 0 while the demux captured
       two 20 mV ones as zeros.
     - serious
     - Every bit of every section is judged at the demux's capture output.
     - decision bench row capture_errors at every corner; r1_pattern_errors and hold_case_errors read there
     - fixed
   * - D6
     - rx_logic misses timing at the slow cell corner of the stock flow (setup slack -11.48 ns, 96 endpoints,
       most in rx_adapt's 16-step loop of sums and accumulators).
     - serious
     - Count the pattern-filtered signs with a tree, register the counts and update the codes a word clock
       later; the same for the PRBS7 error count.
     - flow rows at the slow and fast corners; logic bench
     - fixed: with the counts registered, the flow bench routes rx_logic with no violation and slack of
       +0.134 / +0.218 ns (setup / hold) at the slow corner and +1.434 / +0.139 ns at the fast corner, against
       -10.95 ns slow setup before (whole run; design notes, Word-clock timing at the slow corner, OpenROAD
       flow)
   * - D7
     - The lane samples where the eye is smallest among the phases that need the DFE, not at the centre, so the
       model's best-phase eye and the lane describe different operating points, and the full equalisation
       boosts the connector's crosstalk.
     - moderate
     - Keep the present phase as the DFE stress case. Once the specification stands, let the CTLE
       under-equalise and sample at the eye centre as a CDR would.
     - lane bench prints the eye at the sampling phase beside the best one
     - fixed with K2: the lane samples where a bang-bang CDR's votes balance, 16 to 23.5 ps ahead of the pulse
       peak, and the front end keeps its peaking (lane bench runs at tt, ss and ff)
   * - D8
     - A 50 ns idle window taken from an operating point, or right after idle entry, reads 1 to 2 mW because
       enables start set and the DAC enables fall only about 20 ns after the last slicer clock, and a wake deck
       with the slicer clocks gated misses the slowest line (tb).
     - moderate
     - The idle bench enters idle from a running lane and averages over six word clocks starting at least
       100 ns after the last slicer clock; the wake deck runs the front end and clocked slicers.
     - idle bench rows idle_power, wake_settle and wake_within_sequencer_wait
     - fixed: the rows are met at tt, ss and ff on the extracted dfe_phase (design notes, Idle and wake)

Review of the built specification and of clock recovery
-------------------------------------------------------

The lane as built was reviewed by reading the netlists changed since the last review, the idle bench and the
benches' own figures, with a DC sweep of the rp and rn buffers at five corners and lane runs in copies of the
project with the sampling phase moved to the eye centre and 75 ps either side. The clock-recovery section of the
plan was then reviewed by reading and hand calculation. K1 and K3 to K5 concern blocks of clock recovery that are
not built yet.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 30 30 12

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Status
   * - E1
     - The retiming latch in dfe_phase closes almost on its own data at ss. d reaches its 10% band 968 and 918 ps
       after the sampling edge at 105 C and -40 C, 32 and 82 ps before the latch closes, and the latch node
       settles later than d. No row read this margin.
     - serious
     - Win back time on the q to m to latch path, and hold the latch's own setup (its storage node settled
       before the closing edge) to at least 100 ps at ss at both temperature ends.
     - decision bench row retiming_latch_setup (ss, -40 C and 105 C, extracted), figure
       retiming_input_setup_ps on m beside it
     - fixed: the latch's input inverter got a second clocked stack and d a 3 / 6 um driver, drawn, and the
       latch's storage node la now settles 119.6 and 138.6 ps before the closing edge at ss, -40 C and 105 C
       (44.7 ps before the repair); clock to m did not get shorter, and decision_delay_target_ps stands in
       signoff/pending (whole run; design notes, Retiming latch closing on its own data at ss)
   * - E2
     - The error path's capture hold was not measured. err_slicer's retiming latch and driver copy the schematic
       dfe_phase, which gave 48.5 ps of hold at ff, -40 C, and e drives no select gates, so it moves sooner than
       d.
     - serious
     - Both err_slicer instances and their demuxes in the decision bench, e judged at its capture against
       dlev + h1 and dlev - h1. e is driven through two minimum inverters, as the demux align latch's input.
     - decision bench rows error_capture_errors (every corner), error_capture_setup (ss, both temperature
       ends) and error_capture_hold (ff, -40 C)
     - fixed: no error bit lost at the capture at tt, ss and ff, error capture setup 668.3 / 653.2 ps at ss
       (-40 C / 105 C) and hold 99.4 ps at ff, -40 C, against 47.1 ps before the two inverters (decision bench,
       extracted dfe_phase, schematic err_slicer, whole run)
   * - E3
     - latch_double_low_cycles counted rp and rn against half supply, but the rp and rn buffers switch at 0.96
       to 1.10 V, so a winning side that dips into that band turns both buffers on unseen.
     - moderate
     - Count the cycles in which rpb and rnb are both above half supply, and print the least level of the
       winning side.
     - delay bench row latch_double_low_cycles and figure winning_side_least_v, every corner
     - fixed: no cycle with rpb and rnb both high at tt, ss and ff; the winning side's least level is 1.084 V
       at ss, 105 C, about 100 mV above its buffer's switching point (delay bench, extracted, whole run and
       signoff sim at both temperature ends)
   * - E4
     - In idle the DAC enables were held by leakage. en was recharged only while ck was high and bled by a
       device whose gate is ib_dac, which floats in power-down, and at ss, 105 C every enable sat high. The
       power window ended 148 ns after the last slicer edge, and ff ran only at -40 C.
     - moderate
     - Every DAC enable is pulled low by a device that pd drives. idle_power is read in the settled idle, and
       a row of the project's own reads it at ff, 105 C against the same 1.0 mW.
     - idle bench rows idle_power (every corner) and idle_power_hot (ff, 105 C)
     - fixed: a pmos that pd turns off cuts the recharge of en and an nmos that pd turns on holds it low, in
       dfe_phase (drawn) and err_slicer; in the settled idle at ff, 105 C every enable sits at 0.1 mV and the lane
       draws 0.403 mW (idle_power bench, extracted dfe_phase, whole run)
   * - K1
     - Edge samples captured at their own clock's falling edge change 250 ps after the data of their phase, so
       no ck500 position serves the four streams with 50 ps of setup and hold, and at ss the edge word is out
       of order.
     - serious
     - Capture edge A on the falling edge of ckd and edge B on that of ckdb, the data clocks of their phases.
     - clocking bench with the edge demuxes, every corner
     - planned with the edge demuxes
   * - K2
     - A bang-bang CDR locks where early and late votes balance, about 25 ps ahead of the pulse peak, where h1
       is near zero. The h1 code then rests at 0 and the end-of-range rule raised adapt_fail, so bring-up would
       stop at every corner.
     - critical
     - The lane and model benches sample at the vote balance on the superposed lane. An h1 code resting at
       zero is legal, and adapt_fail keeps to codes that the error signs push past an end. The bring-up case
       judges h1 and dlev against the spans where the error signs balance. A front end that leaves more of h1
       to the DFE is a study with recorded attempts.
     - lane and model benches print the lock point against the peak and the eye centre, the votes there on
       the model and on the transistor bus, and h0 to h3; logic bench cases adapt_h1_zero and
       adapt_h1_negative; design notes, Front end and DFE at the lock point
     - fixed: the lane locks 0.5 and 2.8 ps ahead of the pulse peak at tt and ss and 9.0 ps after it at ff,
       and with the CTLE's shelf h1 there is 49 to 62 mV, the codes train to 21 to 30 and the lane makes no error
       in 254 bits at any corner; the budgeted eye at ff is 378.7 mV against 118.5 mV and the aggressor cost
       18.0% against 38.2% (whole run)
   * - K3
     - A code change of many codes in one word clock shortens one recovered clock period by 7.8 ps a code, and
       a jump at a random instant can leave a runt on ckd.
     - serious
     - Every pi_code change moves at most one code a word clock, the interpolator makes no pulse under 450 ps,
       and the SDC carries one step as clock uncertainty.
     - pi bench, logic bench case of a manual code write, flow slack rows
     - planned with the interpolators and rx_cdr
   * - K4
     - From votes to a new code takes 3 word clocks at best, so a bang-bang loop dithers over 7 codes at kp = 1,
       and after a long idle the phase can be 32 codes off.
     - moderate
     - A phase accumulator with fractional kp (1/2), and the CDR running from the moment the slicers are
       clocked on wake.
     - logic bench cases of dither at lock and of wake with the host moved by half a UI
     - planned with rx_cdr
   * - K5
     - In idle the data interpolator runs at full rate, so with 1.0 mW allowed it alone would take idle to
       1.31 mW at tt.
     - moderate
     - The data interpolator under 0.4 mW typical and 0.55 mW at any corner, counted in the idle budget.
     - idle_power at every corner with the interpolator, pi bench power
     - planned with the interpolators
   * - K6
     - The whole run took 257 CPU minutes and 43.7 minutes on eight cores, over the 30-minute aim and over what
       a two-core machine's 120-minute limit holds.
     - serious
     - The idle bench back under 300 CPU seconds a corner, benches that simulated more than their rows need
       cut, and each bench's CPU printed.
     - CPU seconds of every bench in the whole run
     - open: the idle bench takes 766, 625 and 1,406 CPU s at tt, ss and ff with its 200 ns wake runs
       (813, 611 and 1,634 before) and the frontend bench 310 CPU s against 1,085, but the whole run took 50.9
       minutes and 326.6 CPU minutes, with the decision bench doubled by its error slicers and the unchanged
       benches 1.3 to 1.8 times slower than in the run before (design notes, Test command run time)
