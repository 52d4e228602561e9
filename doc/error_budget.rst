.. ============================================================================
.. error_budget.rst -- stage delay terms and the split of each limit
.. ============================================================================

Delay Line Error Budget
=======================

1. Stage Delay
--------------

Each stage delay is the sum of three terms, following equation 1 of Kim et
al., "A Low-Voltage, Low-Power CMOS Delay Element" (Sections II and III)::

    t_stage = C_T * V_trip / I  +  (6 * C2 * C_T^2 * V_T2 / (kappa1 * I^2))^(1/3)  +  dt

The first term is the ramp of the trigger node by one threshold, the second
is the turn-on of the trip device and dt is the flip of the thyristor pair.
With I = (n + 1) * I_unit for code n, the ramp is K / (n + 1), where
K = C_T * V_trip / I_unit, and the turn-on scales as (n + 1)^(-2/3). Codes 0
to 7 run on the long, cascoded leg segment and codes 8 to 31 on the short
one, so K has one value below the segment boundary and another above it.

The line benches split a stage at its driven node (XA for the rising half,
YB for the falling half). The ramp runs from the input crossing half the
supply until the driven node has left its rail by a tenth of the supply, the
turn-on until it crosses half the supply, and the flip until the output
does. The trip device already conducts below its threshold, so this ramp
carries the slow start of the turn-on, and the turn-on it prints is the
fast part alone.

2. Measured Terms
-----------------

The terms below were measured on stage 4 of the whole line by full_code
(code 31, 250 MHz) and lowest_code (code 0, 25 MHz) in the sign-off run of
the two-segment legs and the redrawn cell, schematic netlist. The stage
delay is the largest (code 31) or smallest (code 0) mean delay of any stage
and edge over the ten counted cycles. All values are in ps.

====== =========== ==== ========= ============ ========= ========= ============ ========= ===========
Bench  Corner      Code Rise ramp Rise turn-on Rise flip Fall ramp Fall turn-on Fall flip Stage delay
====== =========== ==== ========= ============ ========= ========= ============ ========= ===========
full   tt          31   225       30           8         217       35           39        301.4 max
full   slow, -20 C 31   271       29           20        273       33           52        363.7 max
full   slow, 105 C 31   274       34           11        274       40           46        366.4 max
full   fast        31   188       35           -2        177       41           26        256.7 max
lowest tt          0    4104      498          122       3838      523          100       4316.0 min
lowest slow        0    4875      432          279       4832      524          237       5317.2 min
lowest fast, -20 C 0    3721      468          55        3456      424          56        3840.6 min
lowest fast, 105 C 0    3221      506          25        2755      423          49        3178.0 min
====== =========== ==== ========= ============ ========= ========= ============ ========= ===========

A negative flip means that the output crossed half the supply before the
driven node did: the output pMOS is driven by the trigger node itself, so at
the fast corner the output can switch while XA is still rising.

The code-0 delay is set by the ramp, which is 85 to 92 % of the stage at
every corner. At code 31 the ramp is still three quarters of the stage,
because the short segment's channel charge and the drain junctions on the
trigger node are part of C_T; turn-on and flip together are 50 to 75 ps at
slow. The peak excursion of a trigger node beyond its rail is 29 to 36 mV at
code 31, slow, against 352 mV with the first cut's single long leg.

3. Split of Each Limit
----------------------

Each row of the specification is split into the terms below. The sizes of
the blocks follow from these allocations, and the last column gives the
measured figure and its run.

============================ ========= ============================================== ==========================================
Row                          Limit     Allocation                                     Measured (schematic)
============================ ========= ============================================== ==========================================
Full-code delay, slow        400 ps    ramp and turn-on 300, flip 30, input 10,       363.7 ps (-20 C), 366.4 ps (105 C),
                                       extracted wiring 30, margin 30                 full_code; met
Code-0 delay, fast           4 ns      ramp 3.4 ns, turn-on 0.5 ns, flip 0.1 ns,      3840.6 ps (-20 C), 3178.0 ps (105 C),
                                       drift of code 0 within 6 %                     lowest_code; missed
Supply, 1.08 to 1.32 V       4 %       per edge: trip-device DIBL 0.5, turn-on and    5.65 % (tt), 5.68 % (slow), falling edge
                                       flip 1.0, feed-through 0.5, legs 0.5,          worse, supply_sweep; no figure at fast;
                                       reference 0.5, margin 1.0                      missed
Temperature, -20 to 105 C    4 %       ramp after trim 1.0, turn-on after trim 1.2,   no figure (bias drift); 3.92, 3.05 and
                                       flip 0.5, mirrors 0.3, margin 1.0              4.47 % read with the drift; missed
Stage sigma, code 3          3 %       local leg 1.1, trip Vt 0.7, turn-on 0.4,       1.78 to 3.41 %, mismatch, ten seeds;
                                       C_T 0.3, layout 0.5, bias kickback 0.3         missed in seed 8
Supply noise, 7 MHz          2 % p-p   static slope 0.8, bias coupling 0.4,           2.665 %, supply_noise, tt; missed
                                       receiver 0.1, margin 0.7
Power, 250 MHz, full code    1.0 mW    bias tree 0.22, ten cells 0.55, restorers      1.041 mW at tt, full_code; missed
                                       and loads 0.10, receiver 0.05, margin 0.08
Model against transistors    5 %       three-term fit 1.5, block to line              not built
                                       composition 2.0, margin 1.5
============================ ========= ============================================== ==========================================

4. Where the Simulations Disagree
---------------------------------

The line departs from the budget in the following ways, each shown by the
runs named.

* The code-0 delay at fast is 3.18 to 3.84 ns against 4 ns, while code 31
  at slow meets 400 ps with 34 ps to spare, so the range is 8.7 against the
  10 that the two rows need together. Code 0 at fast falls 17 % from -20 to
  105 C, where the budget allows 6 %, because the slope code 2 trims the
  code-3 drift of the rising edge and the falling half trips on the nMOS
  threshold, which the reference does not follow.
* The falling edge is the shorter one at code 0 and the longer one at code
  31, so K per edge is not yet set apart: the falling half's ramp is 15 %
  shorter than the rising half's at code 0, fast.
* The falling edge moves more with the supply than its 4 % share. The
  dead time of the long segment and the drain junctions on the trigger node
  take about 2.5 to 3 % an edge, against 1.0 % allowed for legs and
  feed-through together (doc/design_notes.rst, section 3.3).
* The stages are not alike along the line: the falling delay falls from
  stage 3 to stage 8 with mismatch off (1.13 % rising and 2.84 % falling
  stage sigma at tt with the first cell), against the 0.3 % kept for bias
  kickback. The cause is not yet split out; a shorter high pulse at the
  later stages, which leaves the long segment's internal nodes less time to
  recover, is the first suspect.
* Power is 1.041 mW at tt against 1.0 mW, and 1.271 mW at fast.
