.. ============================================================================
.. design_review.rst -- review findings, fixes and the runs that cover them
.. ============================================================================

Delay Line Design Review
========================

The plan was reviewed before design by working concrete cases through it at
the worst corner, the first cut was reviewed from its netlists, benches and
sign-off logs, and the changed plan was read again against the measured
figures. Each finding is kept below with its severity, the fix taken or the
reason for none, and the run that covers it. Results are from the schematic
netlist; section 7 lists what was run and what was not.

1. Review of the Plan
---------------------

The findings of the first review and their results are listed in the
following table.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - #
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run, result
   * - R1
     - A trigger switch between the trigger node and its leg leaves a node
       idling at a rail, and its charge sharing moves the delay with supply
       and route capacitance.
     - high
     - Switch at the rail end of each leg, so the leg drain is part of the
       trigger node; with two segments both sit behind the one switch.
     - review_trigger_step, tt (first cut): the charge-sharing step toward
       the trip is gone. The precharge feed-through steps the trigger nodes
       away from the trip by 108 to 117 mV (sink) and 90 to 104 mV (source)
       from 1.08 to 1.32 V (redrawn cell, first-cut legs); supply_sweep in
       section 3 (N6).
   * - R2
     - One leg over a 32:1 current range either loses headroom at code 31,
       slow, or matches poorly at code 3.
     - high
     - Two segments per side: a long cascoded one for codes 0 to 7, a short
       one for codes 8 to 31.
     - full_code, slow: 352.1 ps (-20 C) and 365.2 ps (105 C) against
       400 ps, met. The least leg Vds - Vdsat at the driven node's
       switching point is -18.7 mV (-20 C) and -42.9 mV (105 C): the short
       segment leaves saturation only once regeneration has taken the
       trigger node. mismatch, tt: 1.747 to 2.511 % over the ten seeds,
       met.
   * - R3
     - Drain-induced barrier lowering of minimum-length trip devices moves
       the trip level with supply.
     - high
     - Trip devices at L = 0.3 um, the length of the reference's Vgs
       device; a longer length was tried and does not reach 1 %.
     - review_trip_threshold, tt: the pMOS trip moves 1.43 mV (0.36 %) and
       the nMOS trip 4.67 mV (1.64 %) from 1.08 to 1.32 V. An nMOS of 2 um
       length still moves 1.15 % (DC sweep). The nMOS side stays over the
       1 % aim; open in signoff/pending (trip_threshold_nmos).
   * - R4
     - A self-biased Vgs-over-R reference does not fit 1.08 V at ss, -20 C.
     - high
     - An amplifier forces the pMOS Vsg across rppd, with long-channel
       inputs.
     - reference_headroom, slow: 2.07 mV, met. The supply-slope branch added
       since (MPV, RV, MPI) took current from the summing diode and cut the
       margin from 20.5 mV: the least device is now MPS at slope code 3.
       Crossings (section 6): -11.5 mV at ff, 1.32 V, 105 C, wcs with slope
       code 0 (MPSC); open in signoff/pending (crossings).
   * - R5
     - Start-up and stability figures that pass a dead or half-started
       reference, and a phase margin taken on a loop that never crosses
       unity.
     - high
     - started = 1 only when every run agrees within 1 % with the 10 ns
       ramp of its TRIM code in core current and in the ratios PTAT to core
       and IREF to core, and that run lies in windows that hold at every
       corner; phase margin on the amplifier loop, PTAT loop gain printed
       apart.
     - reference_startup: 1 at tt, slow and fast, met. The planted fault
       reference_injector_on_vn (the PTAT injector's drain on vn) fails
       the row (faults in the sign-off run). reference_loop: 67.2, 69.1 and 69.8 deg at tt, slow and fast, met.
   * - R6
     - The turn-on term grows as I^(-2/3) and was taken as small and fixed.
     - medium
     - Budget rebuilt from the measured terms per code and corner
       (error_budget.rst).
     - full_code and lowest_code print ramp, turn-on and flip apart at the
       driven node (error_budget.rst, section 2).
   * - R7
     - Warm-up shorter than bias settling reads code 0 long and mismatch
       high.
     - medium
     - The line starts from its operating point, and each bench counts
       warm-up cycles until VBN has recovered from the first edges (time
       constant near 125 ns at 105 C, code 3); bias drift printed and
       figures withheld above 0.1 %.
     - Every line bench prints its drift: at most 0.067 % in the sign-off run.
       Stage sigma with mismatch off (mismatch --samples 0, tt): 1.16 %
       rising and 1.79 % falling against 0.2 %, three quarters of it from
       the bias kick (0.26 and 0.48 % with VBN and VBP held ideal). Open
       in signoff/pending (stage_spread). supply_noise without its sine
       (tt, once): 0.239 % peak to peak against 0.1 %, with a bias drift of
       0.066 % over the window; open in signoff/pending
       (supply_noise_floor).
   * - R8
     - Kickback of switching legs onto VBN and VBP.
     - medium
     - MOS decoupling of 960 um2 on VBN, 480 um2 on VBP and 80 um2 on VCN
       and VCP, sized from the measured kick and the settling it costs.
     - review_kickback: one stage moves another's current 0.56 % (sink) and
       0.59 % (source) at code 3, tt, against 0.3 %; ripple 0.75 to 1.24 mV
       at code 3, tt, in that bench, and 5.1 mV (VBN) and 9.5 mV (VBP) in the
       whole line at code 3, tt (mismatch with mismatch off). Open in
       signoff/pending (bias_kickback).
   * - R9
     - Armed trigger nodes leak away while the clock is stopped.
     - medium
     - Every armed trigger node is held by a conducting leg or precharge
       device in both clock states.
     - lowest_code stops the clock 1 us high and 1 us low and counts every
       edge from its first clock edge: 0 at tt, slow and fast (-20 and
       105 C).

2. Second Review
----------------

A second reading of the plan raised four more cases, listed in the following
table.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - #
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run, result
   * - S1
     - At code 31 a switched leg must refill its channel before it delivers
       its current, which adds delay beyond the ramp of the budget.
     - high
     - Short segment for codes 8 to 31 (N1).
     - full_code, slow: trigger-node excursion 44.2 mV (-20 C) and 38.7 mV
       (105 C) against 352 mV at tt with the first cut; stage delay 352.1
       and 365.2 ps, met.
   * - S2
     - The cascoded DAC has little headroom under the master source at code
       31 at the slow process and 1.08 V.
     - high
     - DAC units at a quarter of a leg unit above code 7, VCN from a diode
       over rppd, NCASCODE fed from PG by three units; the own row
       dac_headroom prints the least margin.
     - dac_headroom, slow, from current_reference: 5.0 mV (-20 C) and
       2.5 mV (105 C) with the masters' amplifiers counted, met with little
       to spare. At ff, 105 C the sink
       master's cascode is 45.2 mV into triode at code 7 (section 6).
   * - S3
     - Decoupling for 0.3 % kickback makes the bias settle far slower than
       the plan's 1 to 2 us.
     - medium
     - Decoupling cut to 960 and 480 um2 on VBN and VBP, and the DAC's
       units at a whole leg unit at codes 0 to 7 for a faster master; the
       kick target is traded for the settling (R8).
     - Settling to 0.1 % after the ramp: 2.09 us at code 0, slow, 1.58 us at
       code 3, slow (whole line, clock held, probe, two-segment legs);
       review_kickback, tt: 1.25 us. The benches now start from the
       operating point.
   * - S4
     - A mean over eight stages hides a single stage outside the delay
       limits, and Q8 drives a smaller load than the other outputs.
     - medium
     - full_code and lowest_code print the largest and smallest delay of
       any stage and edge, averaged over clock cycles; a full load stage
       loads Q8.
     - tests/line_post.test covers the per-stage worst in both orders.

3. Review of the First Cut
--------------------------

The first cut (every block as transistors, every bench in place) was reviewed
from its netlists, benches, tests and sign-off logs and from single-stage
probes. Its findings are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - #
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run, result
   * - N1
     - Leg channel refill pushes the trigger node 324 mV past its rail at
       code 31 and costs most of the full-code miss (445 and 499 ps at
       slow).
     - high
     - Two segments per side behind one rail-end switch, the short one
       (8/0.3 um n, 12/0.2 um p) for codes 8 to 31.
     - full_code, slow: 352.1 ps (-20 C), 365.2 ps (105 C), met; trigger
       excursion 44.2 and 38.7 mV.
   * - N2
     - A weakly inverted leg's DIBL makes code 0 short and moves code 3 by
       6.5 to 10 % over the supply.
     - high
     - Long segment cascoded, its master cascoded the same way, cascode
       bias from a replica.
     - DC probe, code 3, tt: leg current moves 2.1 % (sink) and 1.9 %
       (source) over 1.08 to 1.32 V. supply_sweep, with the reference's
       supply slope of N15: 0.955 % (tt), 1.337 % (slow), 0.690 % (fast), met.
   * - N3
     - Range: code 0 at fast is less than ten times code 31 at slow.
     - high
     - Short segment and faster cell at code 31; slope code 1, chosen for
       the code-3 drift (N18).
     - lowest_code at fast: 3970.4 ps (-20 C), 3459.6 ps (105 C), missed (4087.1 and 3552.1 ps before the masters' amplifiers). Open in signoff/pending
       (delay_lowest_code).
   * - N4
     - The temperature sweep never changed temperature.
     - high
     - Each point is its own deck with its temperature set after the
       corner's models, read back from the simulator and written beside the
       taps; identical runs and a wrong temperature fail the post.
     - temperature_sweep reads back -20, 0, 27, 60 and 105 C in every run at
       every corner. Tests line_post-4.5 to 4.9 and sweep-2.1.
   * - N5
     - Simulator stops on a NaN at a stage flip left six rows without a
       figure.
     - high
     - reltol 1e-5 and a 100 ps maximum step in every line bench; one deck
       for line_code3 and mismatch; rshunt = 1e12 in the simulator options,
       after mismatch seed 7 still stopped at a stage flip 264 ns into its
       run (design_notes.rst, section 4.1).
     - The sign-off run gives every row its figure, all ten mismatch seeds
       included. step_control, tt (once): the 100 ps step reads every stage
       and edge within 0.038 % of the 50 ps, 1 pA run.
   * - N6
     - The falling edge moves -4.1 to -6.8 % over the supply range.
     - high
     - MP2, MN1, MPQ and MNQ enlarged for a faster flip and output; the
       feed-through is left in, because it offsets the slope.
     - cell_probe, code 3: falling edge -4.78 % (tt), -7.44 % (slow),
       -3.74 % (fast); rising -2.8 to -3.8 %. supply_sweep, with the
       reference's supply slope (N15): 0.955 % (tt), 1.337 % (slow), 0.690 % (fast), met.
   * - N7
     - Ratioed reset depends on the nMOS/pMOS ratio.
     - medium
     - MNR1 0.6 um and MNR2 2 um, so each hold device wins.
     - cell_probe at sf and fs, 27 C and 1.08 V, -20 C: every edge passes
       on code 31 and code 3. full_code on the whole line (review/crossings.toml,
       before the supply feed-forward): 0 edge errors at sf and fs, stage
       delay 315.7 to 327.2 ps (sf) and 289.5 to 298.6 ps (fs) at -20 and
       105 C.
   * - N8
     - Stage 1, driven by the receiver, reads 30 ps long.
     - medium
     - A dummy stage drives stage 1.
     - The first stage is no longer the outlier (supply_sweep taps, tt), but
       a gradient along the falling edge remains (R7).
   * - N9
     - dac_headroom used an ideal 10 uA IREF between two blocks.
     - medium
     - dac_headroom and review_kickback run from current_reference; masters
       switch geometry with the legs at 7/8, from one size table.
     - dac_headroom, slow: 5.0 and 2.5 mV, met.
   * - N10
     - The Tcl runner counts a broken test file as passed.
     - medium
     - The runner counts the tests written and fails on a test-file error.
     - Planted case broken_test_file ([[fault]], command tclsh
       tests/all.tcl): the runner reports that fewer tests ran than are
       written and exits 1 (faults in the sign-off run).
   * - N11
     - Decoupling makes every bench wait 3 to 4 us and CI passes 30
       minutes.
     - medium
     - Decoupling cut; the benches start from the operating point; the
       sweeps run their points side by side.
     - .ci/run: 93 minutes on 8 cores, over the 30 minutes; the warm-up after
       the first edges and the 100 ps step set it. Open in signoff/pending
       (ci_time).
   * - N12
     - Margins and the ramp split were read 0.4 V from the rail.
     - low
     - Split and margins at the driven node's switching point.
     - full_code and lowest_code print them; power at every corner:
       0.802 mW at tt, 0.651 and 0.661 mW at slow (-20 and 105 C), 0.991 mW
       at fast.

4. Review of the Changed Plan
-----------------------------

The plan changed after the first cut (two leg segments, cascoded long
segment, dummy stage, smaller decoupling) and was read again against the
measured figures. Its findings are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - #
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run, result
   * - N13
     - With TAP0 on D0, TAP0 to TAP1 spans two cells.
     - high
     - TAP0 is buffered from the dummy's output Q0.
     - full_code, slow: 352.1 ps, a single stage.
   * - N14
     - The full-code budget does not follow from the code-0 budget.
     - high
     - K set by the full-code row; code 0 at fast follows and is the row
       left pending.
     - full_code, slow, met; lowest_code, fast: 3970.4 ps (-20 C), 3459.6 ps (105 C), missed (4087.1 and 3552.1 ps before the masters' amplifiers), pending.
   * - N15
     - The supply budget does not close on the probe.
     - high
     - MPV over RV takes (VDD - Vsg)/RV/2 from the reference's summing
       node, so IREF falls as VDD rises.
     - reference_slopes, slope code 1: IREF -5.89 % (tt), -5.68 % (slow),
       -6.25 % (fast) from 1.08 to 1.32 V. supply_sweep: 0.955 % (tt), 1.337 % (slow), 0.690 % (fast), met.
       At 7 MHz the slope did not reach the legs through the decoupled bias
       lines, and supply_noise read 2.861 %; the DAC now feeds the supply
       forward onto VBN and VBP through MIM capacitors: supply_noise 1.055 %
       at tt, met (design_notes.rst, section 5.6).
   * - N16
     - Power of the bias tree and the tenth cell.
     - medium
     - Short masters at a quarter of the leg current above code 7.
     - full_code: 0.802 mW at tt, met; 0.651 and 0.661 mW at slow (-20 and
       105 C), 0.991 mW at fast (design_notes.rst, section 5.3).
   * - N17
     - A gate-selected segment lets gate charge set its current and leaks
       when deselected.
     - high
     - Segments selected by static switches in their sources; gates on
       the bias lines.
     - lowest_code at fast, 0 edge errors; code_boundary with the quarter
       masters: step at 7 to 8 of -40.4 % (rise) and -34.6 % (fall) at
       slow, -54.2 and -43.2 % at fast, monotonic.
   * - N18
     - The falling half trips on the nMOS threshold, which the reference
       does not follow.
     - medium
     - Slope code 1 balances the two edges: the rising edge, which the
       reference follows, takes a positive slope, the falling one a smaller
       negative one. No nMOS-tracking source is built.
     - temperature_sweep: 1.838 % (tt), 3.063 % (slow), 3.196 % (fast), met.
       make slope_codes (once): codes 0, 2 and 3 miss 4 % at slow or fast
       (worst 4.889, 4.442 and 5.622 %); code 1 is the only code that meets
       the row at every corner (design_notes.rst, section 5.5). The
       nMOS-tracking source is open in signoff/pending (falling_slope).

5. Review of the Corner Landing
-------------------------------

The landing that closed the corners on the schematic was read again for
what the layout and the model will add to it. Its findings are listed in
the following table. N24 belongs to the layout and stands in
signoff/pending until then.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - #
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run, result
   * - N19
     - One sign-off run of about 520 core-minutes, most of it waiting for
       VBN and VBP to recover from the first edges, leaves no room for the
       layout and the model.
     - high
     - Amplifiers on the masters for codes 0 to 7 (design_notes.rst,
       section 2.13); the supply feed-forward driven from fixed bias copies,
       so the code-31 dip of VBN falls from 18 to 4 mV; five-cycle windows;
       warm-ups of 15, 35 and 11 cycles at codes 3, 31 and 0 from the
       recovery at the slowest corner; sweep points in sequence.
     - .ci/run prints the wall and CPU time of the sign-off run: 226.3 and
       255.9 core-minutes of CPU time (user plus system of all its
       children) in two runs of the same netlist on 8 cores, 35.2 and
       43.8 minutes of wall time, against about 520 core-minutes on the
       corner landing; 469.2 core-minutes and 69.5 minutes on the levelled
       cell, on a machine where full_code at slow took 43.6 core-minutes
       on the previous netlist, with other runs beside it, and 32.0 on the
       levelled one alone (design_notes.rst,
       section 5.7); ci_time stays in signoff/pending.
   * - N20
     - Power leaves no room for the wiring of the drawn array, and the
       feed-forward's current moves with the code.
     - high
     - Feed-forward stages biased from fixed copies near weak inversion
       (about 10 uA in place of 31 to 57 uA); cascode replicas off for
       codes 8 to 31, which also unloads the trigger nodes; an extraction
       term for power in error_budget.rst, section 5.
     - full_code: 0.802 mW at tt (0.974 mW before), 0.651 and 0.661 mW at
       slow (-20 and 105 C), 0.991 mW at fast.
   * - N21
     - The falling half sets both ends of the range.
     - high
     - MP2 6 um and MNQ 5 um regenerate the heavier SOURCE node, and wider
       resets (MNR1 1 um, MPR2 2 um) clear the driven nodes before the next
       edge (design_notes.rst, section 3.9). The load they add on SOURCE
       raises the falling K, and K per edge was set for the code-0 row
       (section 5.1). The falling half's own temperature slope is not
       compensated (falling_slope).
     - full_code, slow: turn-on plus flip 46.2 ps rising and 45.7 ps
       falling at -20 C, 45.8 and 36.9 ps at 105 C; stage delay 375.5 and
       380.8 ps. lowest_code, fast: 4453.1 ps at -20 C and 4051.1 ps at
       105 C, met. The 30 ps kept for wiring at code 31 shrinks to 19.2 ps
       (signoff/pending, full_code_reserve).
   * - N22
     - The two segments differ in gain, and nothing shows n + 1 unit
       currents.
     - medium
     - The DC bench unit_currents reads each side's leg current over all
       32 codes with the trigger node at its switching point, and has its
       own row (10 %). The currents are not n + 1 units: the short masters
       are uncascoded series pairs at a lower Vds than their legs. Three
       mends were probed and none is built (design_notes.rst, sections
       2.22 and 5.8).
     - unit_currents: 31.1, 19.5 and 37.7 % at tt, slow and fast, the sink
       side at code 8, I(8)/I(7) 1.53, 1.40 and 1.65 against 1.125;
       signoff/pending (delay_line:spec:unit_currents).
   * - N23
     - The driven nodes float beyond the rails.
     - medium
     - full_code and lowest_code print the largest excursion over every
       counted stage from the first clock edge, with own rows at 200 mV.
       Weak holds gated by the trigger nodes cut it to 251 mV at code 31,
       slow, but added a hold term to K at code 0 and were not kept
       (design_notes.rst, sections 3.4 and 5.9).
     - full_code: XA 386.1 mV at slow, -20 C (YB 290.7 mV), 355.7 mV at
       tt, 279.7 mV at fast; lowest_code: 308.8 mV at slow, 261.7 mV at
       tt, 165.9 mV at fast; signoff/pending
       (delay_line:spec:driven_excursion_full_code,
       delay_line:spec:driven_excursion_lowest_code).
   * - N24
     - Trigger nodes side by side in the drawn array couple to each other.
     - medium
     - Open until the array is drawn.
     - signoff/pending (layout, trigger_shielding).
   * - N25
     - The first pulse after the clock starts dies at TAP6 to TAP8, and no
       figure shows it.
     - high
     - Every line bench counts edges from the first clock edge; function
       at code 3, 100 MHz has its own row (function_code3) on the supply
       sweep at every corner.
     - tests line_post-2.1 to 2.12 (a pulse lost early counts and leaves
       the delays, one lost late withholds them); function_code3: 0 edge
       errors at tt, slow and fast over the three supplies of each (sign-off
       run), met once the falling half was levelled (N21). Settled at the
       corner's own supply a stage now takes 1700.1 ps rising and 1844.5 ps
       falling at tt, 1805.6 and 2065.5 ps at slow and 1590.3 and 1606.7 ps
       at fast (supply_sweep), so each stage widens a high pulse.
   * - N26
     - The feed-forward held the supply-noise figure at tt alone (5.86 %
       at slow).
     - medium
     - The feed-forward's gain no longer follows the cascode lines; its
       sizes come from an AC sweep of the legs' current against VDD at
       7 MHz at tt, slow and fast (design_notes.rst, section 5.6).
     - supply_noise once at slow and fast (signoff sim, before the last
       trim of the helper feeds): 1.214 % (rising; falling 1.071 %) and
       1.111 % (rising; falling 0.909 %); 0.929 % (falling; rising 0.900 %) at
       tt on the levelled cell (sign-off run); slow and fast not run again.
   * - N27
     - No document gives the wait after power-up or says that the delays
       hold only after the warm-up.
     - medium
     - README.md, sections 2 and 3, states both. The wait is not measured.
     - No run, documents only.

6. Crossings
------------

The shortest bench of each block was run once, outside sign-off, at the
crossings of the specification's ranges (review/crossings.toml, run with
signoff sim) on the final reference and DAC. dac_headroom takes its row's
two temperatures, -20 and 105 C, at each crossing's process, supply and
passives. The results are listed in the following table.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Corner (process, supply, temperature, passives)
     - Bench, result
   * - slow and hot
     - ss, 1.08 V, 105 C, wcs
     - reference_startup started = 1; reference_headroom 8.5 mV;
       reference_loop 74.3 deg; dac_headroom 8.2 mV (-20 C), 2.8 mV (105 C)
   * - fast and cold
     - ff, 1.32 V, -20 C, bcs
     - reference_startup started = 1; reference_headroom 41.8 mV;
       reference_loop 61.5 deg; dac_headroom 27.3 mV (-20 C), -45.2 mV
       (105 C, code 7)
   * - fast and hot at low supply
     - ff, 1.08 V, 105 C, bcs
     - reference_startup started = 1; reference_headroom 12.3 mV;
       reference_loop 72.8 deg; dac_headroom 20.3 mV (-20 C), -45.7 mV
       (105 C, code 7)
   * - passives against transistors
     - ss, 1.08 V, -20 C, bcs
     - reference_startup started = 1; reference_headroom 4.9 mV;
       reference_loop 70.4 deg; dac_headroom 3.6 mV (-20 C), -58.8 mV
       (105 C, code 31)
   * - passives against transistors
     - ff, 1.32 V, 105 C, wcs
     - reference_startup started = 1; reference_headroom -11.5 mV (slope
       code 0, MPSC; +15.3 mV at code 1); reference_loop 68.9 deg;
       dac_headroom 24.5 mV (-20 C), -51.4 mV (105 C, code 7)
   * - skewed process
     - sf and fs, 1.20 V and 1.08 V, 27 C and -20 C
     - cell_probe (two-segment legs, bench bias): every edge passes on
       code 31 and on code 3 at three supplies; code 31 at 1.08 V, -20 C
       reads 371.8 / 498.6 ps (sf) and 386.1 / 488.8 ps (fs), rise / fall
   * - skewed process, whole line
     - sf and fs, 1.20 V, -20 and 105 C
     - full_code (before the supply feed-forward): 0 edge errors; stage
       delay 315.7 to 327.2 ps (sf) and 289.5 to 298.6 ps (fs); power
       0.892 mW (sf) and 0.919 mW (fs) at 27 C

cell_probe, the cell with its legs on a bench bias of fixed unit current,
was run at each crossing and at sf and fs on the final cell (once, signoff
sim review/crossings.toml). Every edge passes on code 31 and on code 3 at
1.08, 1.20 and 1.32 V at all seven, and the cell's own change of code-3
delay over the supply range, which the reference's slope offsets in the
line, is listed in the following table.

.. list-table::
   :header-rows: 1

   * - Corner
     - Code 31, rise / fall
     - Code 3 over 1.08 to 1.32 V, rise / fall
   * - slow_hot (ss, 1.08 V, 105 C, wcs)
     - 427.5 / 549.2 ps
     - -3.42 / -5.26 %
   * - fast_cold (ff, 1.32 V, -20 C, bcs)
     - 253.5 / 289.0 ps
     - -2.80 / -4.23 %
   * - fast_hot_low (ff, 1.08 V, 105 C, bcs)
     - 297.0 / 362.4 ps
     - -2.76 / -3.73 %
   * - slow_bcs (ss, 1.08 V, -20 C, bcs)
     - 439.8 / 577.8 ps
     - -3.79 / -7.51 %
   * - fast_wcs (ff, 1.32 V, 105 C, wcs)
     - 244.8 / 280.3 ps
     - -2.74 / -3.73 %
   * - sf (1.20 V, 27 C)
     - 320.1 / 410.7 ps
     - -3.13 / -4.65 %
   * - fs (1.20 V, 27 C)
     - 333.0 / 403.5 ps
     - -2.99 / -4.95 %

The code-31 delays of this probe run on its bench bias, not on the DAC,
and are not the row's figure. At ff and 105 C the sink master's cascode
runs into triode at code 7 in every case; the design before the last DAC
change read -64.8 mV there (dac_headroom, fast). That miss and the
reference's headroom at fast_wcs with slope code 0 stand in
signoff/pending (crossings). These crossings ran before the masters'
amplifiers and were not repeated on the final DAC.

7. Runs
-------

The runs behind the results above are listed in the following table. All
are schematic netlists.

.. list-table::
   :header-rows: 1

   * - Bench
     - Corner
     - Run
   * - full_code, lowest_code, supply_sweep, temperature_sweep, mismatch,
       supply_noise, reference_headroom, reference_startup, reference_loop,
       dac_headroom, unit_currents
     - every corner of their rows
     - sign-off run of .ci/run on the final netlist
   * - unit_currents with an ideal loop on the short master's drain, three
       master forms
     - tt, slow, fast
     - one-off DC decks on the final netlist (design_notes.rst, section 2.22)
   * - one-stage probe of the delay cell (three cells, fixed bench bias)
     - slow at -20 and 105 C, code 31
     - one-off decks while the falling half was sized (design_notes.rst,
       section 3.9)
   * - full_code and lowest_code for three cell forms
     - slow and fast, -20 and 105 C
     - signoff sim, once each (design_notes.rst, sections 3.4 and 3.9)
   * - line_code3
     - slow, fast
     - signoff sim, once, final netlist
   * - cell_probe
     - sf, fs (review/crossings.toml)
     - signoff sim, once, final cell
   * - reference_slopes, review_kickback
     - tt (reference_slopes also slow and fast)
     - once, before the supply feed-forward
   * - mismatch with mismatch off (--samples 0)
     - tt, 100 MHz
     - once, before the supply feed-forward
   * - code_boundary
     - slow, fast
     - once, quarter-current masters, slope code 2
   * - review_trigger_step, review_trip_threshold
     - tt
     - once, redrawn cell with the first cut's single legs
   * - cell_probe
     - tt, slow, fast, sf, fs; sf and fs at 1.08 V, -20 C
     - once, redrawn cell
   * - cell_probe
     - the five crossings of section 5, sf and fs
     - once, final cell
   * - step_control, supply_noise without its sine
     - tt
     - once, final netlist
   * - temperature_sweep and lowest_code for each slope code (make
       slope_codes)
     - tt, slow and fast; fast at -20 and 105 C
     - once, final netlist
   * - full_code on the line
     - sf, fs (review/crossings.toml)
     - once, before the supply feed-forward
   * - reference_startup, reference_headroom, reference_loop, dac_headroom
     - the five crossings of section 6
     - once, before the supply feed-forward
   * - one-off decks of line_code3, full_code and lowest_code with the bias
       lines written out; AC decks of the lines' impedance and of the legs'
       current against VDD; DC operating points of the masters' currents
     - tt, slow and fast, -20 and 105 C where named
     - during the design of the masters' amplifiers, on the netlists named
       in design_notes.rst, sections 2.13 to 2.21
   * - supply_noise
     - slow, fast
     - once (signoff sim), final netlist before the last trim of the
       helpers' feeds

The masters' amplifiers, the new feed-forward and the cascode replicas'
switching change the DAC and the bias lines' transient, and the levelled
falling half changes the cell, so every run above that is not a sign-off
run predates them except the ones named as on the final netlist or cell;
review_kickback, code_boundary, step_control, cell_probe at the five
crossings, the other crossings, make slope_codes and make temperature_long
were not run again on the final netlist.
