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
or smallest (code 0) mean delay of any stage and edge over the five counted
cycles. All values are in ps.

====== =========== ==== ========= ============ ========= ========= ============ ========= ===========
Bench  Corner      Code Rise ramp Rise turn-on Rise flip Fall ramp Fall turn-on Fall flip Stage delay
====== =========== ==== ========= ============ ========= ========= ============ ========= ===========
full   tt          31   233       32           8         224       37           40        304.4 max
full   slow, -20 C 31   263       27           18        267       32           51        352.1 max
full   slow, 105 C 31   279       34           11        276       41           46        365.2 max
full   fast        31   211       39           0         195       46           28        275.3 max
lowest tt          0    4102      507          122       3811      519          99        4267.0 min
lowest slow        0    4477      403          274       4379      491          232       4880.3 min
lowest fast, -20 C 0    3947      495          55        3638      458          56        3970.4 min
lowest fast, 105 C 0    3583      561          25        2989      464          49        3459.6 min
====== =========== ==== ========= ============ ========= ========= ============ ========= ===========

A negative flip means that the output crossed half the supply before the
driven node did: the output pMOS is driven by the trigger node itself, so at
the fast corner the output can switch while XA is still rising.

The code-0 delay is set by the ramp, which is 85 to 88 % of the stage at
every corner. At code 31 the ramp is still three quarters of the stage, because the
short segment's channel charge and the drain junctions on the trigger node
are part of C_T; turn-on and flip together are 45 to 87 ps at slow. The peak
excursion of a trigger node beyond its rail is 39 to 44 mV at code 31,
slow, against 352 mV with the first cut's single long leg. The masters of
codes 0 to 7 carry 1 to 3 % more than n + 1 units at code 0 (the helpers of
their amplifiers take a little less than their share there), which is why
code 0 at fast is 93 and 117 ps shorter than on the corner landing.

3. Split of Each Limit
----------------------

Each row of the specification is split into the terms below. The sizes of
the blocks follow from these allocations, and the last column gives the
measured figure and its run.

============================ ========= ============================================== ==========================================
Row                          Limit     Allocation                                     Measured (schematic)
============================ ========= ============================================== ==========================================
Full-code delay, slow        400 ps    ramp and turn-on 300, flip 30, input 10,       352.1 ps (-20 C), 365.2 ps (105 C),
                                       extracted wiring 30, margin 30                 full_code; met
Code-0 delay, fast           4 ns      ramp 3.4 ns, turn-on 0.5 ns, flip 0.1 ns,      3970.4 ps (-20 C), 3459.6 ps (105 C),
                                       drift of code 0 within 6 %                     lowest_code; missed
Supply, 1.08 to 1.32 V       4 %       per edge: trip-device DIBL 0.5, turn-on and    0.955 % (tt), 1.337 % (slow), 0.690 % (fast), supply_sweep; met
                                       flip 1.0, feed-through 0.5, legs 0.5,
                                       reference slope -2.5 to -3, masters'
                                       amplifiers 1.0, margin 1.0
Temperature, -20 to 105 C    4 %       ramp after trim 1.0, turn-on after trim 1.2,   1.838 % (tt), 3.063 % (slow), 3.196 % (fast), temperature_sweep; met
                                       flip 0.5, mirrors and the masters'
                                       amplifiers 0.3, margin 1.0
Stage sigma, code 3          3 %       local leg 1.1, trip Vt 0.7, turn-on 0.4,       1.747 to 2.511 % over ten seeds, mismatch; met
                                       C_T 0.3, layout 0.5, bias kickback 0.3
Supply noise, 7 MHz          2 % p-p   cell and legs alone 1.6, bias lines held to    1.055 % (falling; rising 0.938 %),
                                       the reference's slope by the feed-forward,     supply_noise; met
                                       receiver 0.1, margin 0.3
Power, 250 MHz, full code    1.0 mW    bias tree 0.15, ten cells 0.59, restorers      0.802 mW at tt, full_code; met
                                       and loads 0.06, receiver 0.02, feed-forward
                                       0.01, extracted wiring 0.03, margin 0.14
Model against transistors    5 %       three-term fit 1.5, block to line              not built
                                       composition 2.0, margin 1.5
============================ ========= ============================================== ==========================================

4. Where the Simulations Disagree
---------------------------------

The line departs from the budget in the following ways, each shown by the
runs named.

* Code 0 at fast is 3970.4 ps at -20 C and 3459.6 ps at 105 C
  (lowest_code), so the row misses at both ends. It falls 13 % from -20 to
  105 C, where the budget allows 6 %: slope code 1 shares the code-3 drift
  between the two edges, and the falling half, which trips on the nMOS
  threshold, keeps most of its own slope. The masters of codes 0 to 7
  carry 1 to 3 % more than n + 1 units at code 0, which took 93 and 117 ps
  off the corner landing's figures.
* The falling edge is the shorter one at code 0 and the longer one at code
  31, so K per edge is not set apart: the falling half's ramp is 15 %
  shorter than the rising half's at code 0, fast, 105 C.
* Both edges shortened as VDD rose, by more than the 4 % share of the cell
  and legs; the reference now takes a slope of -5.7 to -6.3 % of IREF over
  the range (reference_slopes), which the budget carries as its own term.
* The stages are not alike along the line: with mismatch off the stage
  sigma at code 3, tt, is 1.17 % rising and 1.85 % falling against the
  0.3 % kept for bias kickback; with VBN and VBP held ideal it is 0.26 and
  0.48 % (doc/design_notes.rst, section 2.12).
* The power split by block is in section 5: the feed-forward stages now
  take about 10 uA in place of 31 to 57 uA, and the cascode replicas and
  the deselected long segments' load are gone above code 7, so full_code
  reads 0.802 mW at tt.
* At 7 MHz the reference's supply slope did not reach the legs: an AC probe
  of the legs' current against VDD turned from -33.5 %/V at 1 kHz to
  +44.8 %/V (sink) and +52.5 %/V (source) at 7 MHz, and supply_noise read
  2.861 %. VBN and VBP held ideal gave 1.634 %, the cell and legs alone,
  which the budget now carries; the feed-forward gives 1.055 % at tt, and
  1.214 and 1.111 % at slow and fast (doc/design_notes.rst, section 5.6).

5. Power and the Drawn Array's Wiring
-------------------------------------

At 250 MHz and full code the supply power splits by block as listed in the
following table (a one-off deck of full_code at tt with one supply a
block, averaged over cycles 20 to 30, on the netlist with the masters'
amplifiers before the last trims of the feed-forward; the first row is the
same deck on the corner landing's netlist).

==================== ========= ====== ======== ========== ========= =======
Netlist              Reference DAC    Receiver Cell array Restorers Total
==================== ========= ====== ======== ========== ========= =======
corner landing       67.0      152.1  16.3     681.7      56.7      973.8
masters' amplifiers  67.0      78.9   16.3     583.7      56.7      802.6
==================== ========= ====== ======== ========== ========= =======

All values are in uW. The DAC's share fell by the feed-forward stages
(57 uA in place of about 10 uA) and the cascode replicas, which are off
for codes 8 to 31. The cell array's share fell by 98 uW because the
deselected long segments' cascodes are now off as well, so the trigger
nodes no longer charge the segments' drain nodes at every edge.

The cell array takes 584 uW, which is 1.62 pF switched once a cycle at
1.2 V and 250 MHz, 162 fF a cell with its legs, and every further fF on a
node that toggles once a cycle costs C * V^2 * f = 0.36 uW. The schematic
carries estimated wire loads of 2 fF on each trigger node and 4 fF on each
cell output, 80 fF over the ten cells. A drawn stage is expected to add
6 to 8 fF more: two trigger routes of equal length with their shields
(N24) and the output route to the next stage and its restorer, 60 to 80 fF
over the ten cells, or 22 to 29 uW. The tap routes already carry 5 fF
each. The extraction term of the power row is therefore 30 uW, and the
schematic's 0.802 mW leaves the row at about 0.83 mW on the extracted
netlist, inside both the 0.92 mW aim and the 1.0 mW limit.
