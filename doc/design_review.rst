.. ============================================================================
.. design_review.rst -- review findings, fixes and the runs that cover them
.. ============================================================================

Delay Line Design Review
========================

1. Findings
-----------

The plan was reviewed before design by working concrete cases through it at
the worst corner. The table below keeps each failing case with its severity,
the fix taken into the first cut and the run that covers it. Results are from
the schematic netlist; section 3 lists what was run and what was not.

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
       trigger node.
     - review_trigger_step, tt: the charge-sharing step toward the trip is
       gone. A feed-through step of the precharge devices away from the trip
       remains, 57 to 107 mV (sink) and 60 to 85 mV (source) from 1.08 to
       1.32 V; open, see the design notes.
   * - R2
     - One leg over a 32:1 current range either loses headroom at code 31,
       slow, or matches poorly at code 3.
     - high
     - Uncascoded legs, 8/1.5 um sink and 12/0.5 um source, sized for 0.3 V
       of saturation voltage at code 31, slow.
     - full_code and lowest_code print the least leg Vds - Vdsat: 337 mV
       at slow, 105 C, code 31. mismatch with ten seeds at tt: 1.32 to
       2.28 % in nine samples, the tenth stopped in ngspice.
   * - R3
     - Drain-induced barrier lowering of minimum-length trip devices moves
       the trip level with supply.
     - high
     - Trip devices at L = 0.3 um, the same length as the reference's Vgs
       device.
     - review_trip_threshold, tt: pMOS trip moves 1.49 mV (0.38 %) and nMOS
       trip 5.0 mV (1.67 %) from 1.08 to 1.32 V; the nMOS side is over the
       1 % aim and open.
   * - R4
     - A self-biased Vgs-over-R reference does not fit 1.08 V at ss, -20 C.
     - high
     - An amplifier forces the pMOS Vsg across rppd, with long-channel
       inputs.
     - reference_headroom at slow, each TRIM code; reference_loop at every
       corner.
   * - R5
     - Start-up and stability figures that pass a dead or half-started
       reference, and a phase margin taken on a loop that never crosses
       unity.
     - high
     - started = 1 only when every loop current settles within 1 % and
       inside its window after every ramp and the dip; phase margin on the
       amplifier loop, PTAT loop gain printed apart.
     - reference_startup, read 2 us after each ramp: 16 of 16 runs started
       at tt, slow and fast; the planted fault reference_no_startup prints
       started = 0 at tt and slow. reference_loop: 67.2, 69.1 and 69.8 degrees at tt, slow, fast;
       PTAT loop gain 0.46.
   * - R6
     - The turn-on term grows as I^(-2/3) and was taken as small and fixed.
     - medium
     - Budget rebuilt from the three terms of equation 1 per code and
       corner (error_budget.rst).
     - full_code and lowest_code print ramp, turn-on and flip apart
       (error_budget.rst, section 3); the code-31 ramp is 227 ps at tt
       against 122 ps from equation 1.
   * - R7
     - Warm-up shorter than bias settling reads code 0 long and mismatch
       high.
     - medium
     - 4 us of stopped clock after the supply ramp, warm-up cycles, bias
       drift printed and figures withheld above 0.1 %.
     - Every line bench prints its drift and withholds above 0.1 %. mismatch
       with mismatch off at tt prints a stage sigma of 0.85 % (80 MHz),
       0.87 % (100 MHz) and 0.81 % (125 MHz) against 0.2 %. Stage 1,
       driven by the receiver and not by a cell, reads about 30 ps
       (2.5 %) longer on the rising edge than stages 2 to 8 (line_code3,
       tt). Open.
   * - R8
     - Kickback of switching legs onto VBN and VBP.
     - medium
     - MOS decoupling of 2560 um2 on VBN and 3200 um2 on VBP.
     - mismatch with mismatch off at tt: VBN and VBP ripple 2.04 and
       1.13 mV at 80 MHz, 0.95 and 0.44 mV at 100 MHz, 1.37 and 0.89 mV at
       125 MHz, against 1 mV; stage spread as in R7. Open.
   * - R9
     - Armed trigger nodes leak away while the clock is stopped.
     - medium
     - Every armed trigger node is held by a conducting leg or precharge
       device in both clock states.
     - lowest_code stops the clock 1 us high and 1 us low before its
       counted window: 0 edge errors at tt and slow; no figure at fast
       (ngspice stopped), open.

2. Second review
----------------

A second reading of the plan raised four more cases. Each was run on the
shortest bench that shows it.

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
     - None yet. The channel refill is now counted in the budget from the
       simulated ramp.
     - full_code, tt: ramp 227 ps against 122 ps from equation 1; open in
       signoff/pending with the full-code row.
   * - S2
     - The cascoded DAC has little headroom under the master source at code
       31 at the slow process and 1.08 V.
     - high
     - Source legs lowered to 12/0.5 um for a smaller saturation voltage;
       own row dac_headroom prints the DAC's least saturation margin.
     - dac_headroom, slow: 26.7 mV at -20 C, -108.3 mV at 105 C; open.
   * - S3
     - Decoupling for 0.3 % kickback makes the bias settle far slower than
       the plan's 1 to 2 us.
     - medium
     - Decoupling and settling taken from one set of figures: 4 us of
       stopped clock at every code, and the CI time counted with it.
     - lowest_code prints the drift after the clock starts; the all-stage
       kick at code 0 is 1.2 % and recovers with about 300 ns, so delays are
       taken after 50 cycles.
   * - S4
     - A mean over eight stages hides a single stage outside the delay
       limits, and Q8 drives a smaller load than the other outputs.
     - medium
     - full_code and lowest_code print the largest and smallest delay of
       any stage and edge, averaged over clock cycles; a full dummy stage
       loads Q8.
     - tests/line_post.test covers the per-stage worst in both orders.

3. Runs
-------

The runs behind the results above are listed in the following table. All are
schematic netlists.

.. list-table::
   :header-rows: 1

   * - Bench
     - Corner
     - Run
   * - review_trigger_step
     - tt
     - once, 1.08, 1.20 and 1.32 V
   * - review_trip_threshold
     - tt
     - once, Vds 1.08 and 1.32 V
   * - mismatch, --samples 0
     - tt
     - once at 80, 100 and 125 MHz
   * - full_code, lowest_code, mismatch
     - every corner of their rows
     - sign-off run
   * - reference_startup, reference_loop
     - tt, slow, fast
     - sign-off run
   * - dac_headroom
     - slow
     - -20 and 105 C
