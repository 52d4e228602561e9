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
(code 31, 250 MHz) and lowest_code (code 0, 25 MHz) in the sign-off run,
schematic netlist, slope code 1. The stage delay is the largest (code 31)
or smallest (code 0) mean delay of any stage and edge over the ten counted
cycles. All values are in ps.

====== =========== ==== ========= ============ ========= ========= ============ ========= ===========
Bench  Corner      Code Rise ramp Rise turn-on Rise flip Fall ramp Fall turn-on Fall flip Stage delay
====== =========== ==== ========= ============ ========= ========= ============ ========= ===========
full   tt          31   226       31           8         220       36           39        304.3 max
full   slow, -20 C 31   255       27           18        264       31           50        351.1 max
full   slow, 105 C 31   269       33           10        272       40           45        362.0 max
full   fast        31   204       38           -1        191       45           28        275.0 max
lowest tt          0    4128      502          121       3845      524          100       4340.6 min
lowest slow        0    4490      403          268       4440      492          232       4992.7 min
lowest fast, -20 C 0    3986      499          55        3720      458          56        4087.1 min
lowest fast, 105 C 0    3601      561          25        3066      480          49        3552.1 min
====== =========== ==== ========= ============ ========= ========= ============ ========= ===========

A negative flip means that the output crossed half the supply before the
driven node did: the output pMOS is driven by the trigger node itself, so at
the fast corner the output can switch while XA is still rising.

The code-0 delay is set by the ramp, which is 85 to 88 % of the stage at
every corner. At code 31 the ramp is still three quarters of the stage, because the
short segment's channel charge and the drain junctions on the trigger node
are part of C_T; turn-on and flip together are 45 to 85 ps at slow. The peak
excursion of a trigger node beyond its rail is 29 to 37 mV at code 31,
slow, against 352 mV with the first cut's single long leg.

3. Split of Each Limit
----------------------

Each row of the specification is split into the terms below. The sizes of
the blocks follow from these allocations, and the last column gives the
measured figure and its run.

============================ ========= ============================================== ==========================================
Row                          Limit     Allocation                                     Measured (schematic)
============================ ========= ============================================== ==========================================
Full-code delay, slow        400 ps    ramp and turn-on 300, flip 30, input 10,       351.1 ps (-20 C), 362.0 ps (105 C),
                                       extracted wiring 30, margin 30                 full_code; met
Code-0 delay, fast           4 ns      ramp 3.4 ns, turn-on 0.5 ns, flip 0.1 ns,      4087.1 ps (-20 C), 3552.1 ps (105 C),
                                       drift of code 0 within 6 %                     lowest_code; missed at 105 C
Supply, 1.08 to 1.32 V       4 %       per edge: trip-device DIBL 0.5, turn-on and    1.394 % (tt), 1.178 % (slow), 1.015 % (fast), rising edge worse, supply_sweep; met
                                       flip 1.0, feed-through 0.5, legs 0.5,
                                       reference slope -2.5 to -3, margin 1.0
Temperature, -20 to 105 C    4 %       ramp after trim 1.0, turn-on after trim 1.2,   2.080 % (tt), 3.231 % (slow), 3.389 % (fast), temperature_sweep; met
                                       flip 0.5, mirrors 0.3, margin 1.0
Stage sigma, code 3          3 %       local leg 1.1, trip Vt 0.7, turn-on 0.4,       1.245 to 2.395 % over ten seeds, mismatch; met
                                       C_T 0.3, layout 0.5, bias kickback 0.3
Supply noise, 7 MHz          2 % p-p   cell and legs alone 1.6, bias lines held to    1.23 % (falling; rising 0.947 %),
                                       the reference's slope by the feed-forward,     supply_noise; met
                                       receiver 0.1, margin 0.3
Power, 250 MHz, full code    1.0 mW    bias tree 0.22, ten cells 0.55, restorers      0.974 mW at tt, full_code; met
                                       and loads 0.10, receiver 0.05, feed-forward
                                       0.07, margin 0.01
Model against transistors    5 %       three-term fit 1.5, block to line              not built
                                       composition 2.0, margin 1.5
============================ ========= ============================================== ==========================================

4. Where the Simulations Disagree
---------------------------------

The line departs from the budget in the following ways, each shown by the
runs named.

* Code 0 at fast is 4087.1 ps at -20 C and 3552.1 ps at 105 C
  (lowest_code), so the row misses at 105 C. It falls 13 % from -20 to
  105 C, where the budget allows 6 %: slope code 1 shares the code-3 drift
  between the two edges, and the falling half, which trips on the nMOS
  threshold, keeps most of its own slope.
* The falling edge is the shorter one at code 0 and the longer one at code
  31, so K per edge is not set apart: the falling half's ramp is 15 %
  shorter than the rising half's at code 0, fast, 105 C.
* Both edges shortened as VDD rose, by more than the 4 % share of the cell
  and legs; the reference now takes a slope of -5.7 to -6.3 % of IREF over
  the range (reference_slopes), which the budget carries as its own term.
* The stages are not alike along the line: with mismatch off the stage
  sigma at code 3, tt, is 1.16 % rising and 1.79 % falling against the
  0.3 % kept for bias kickback; with VBN and VBP held ideal it is 0.26 and
  0.48 % (doc/design_notes.rst, section 2.12).
* The split of the power was measured once at tt, code 31, with the short
  masters at half the leg current: cell array 0.749 mW, DAC 0.155 mW,
  reference 0.067 mW, restorers 0.057 mW, receiver 0.015 mW. The quarter
  masters took the line to 0.906 mW, and the supply feed-forward, whose
  stages take 57 uA at code 31, to 0.974 mW (full_code, tt).
* At 7 MHz the reference's supply slope did not reach the legs: an AC probe
  of the legs' current against VDD turned from -33.5 %/V at 1 kHz to
  +44.8 %/V (sink) and +52.5 %/V (source) at 7 MHz, and supply_noise read
  2.861 %. VBN and VBP held ideal gave 1.634 %, the cell and legs alone,
  which the budget now carries; the feed-forward gives 1.23 %
  (doc/design_notes.rst, section 5.6).
