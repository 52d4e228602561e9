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
full   tt          31   236       33           7         278       56           -7        331.6 max
full   slow, -20 C 31   267       29           17        327       48           -3        375.5 max
full   slow, 105 C 31   283       36           10        341       62           -25       380.8 max
full   fast        31   213       42           -1        242       71           -19       299.6 max
lowest tt          0    4172      513          121       4409      684          56        4673.2 min
lowest slow        0    4529      416          278       5047      696          198       5021.7 min
lowest fast, -20 C 0    3985      508          54        4152      579          28        4453.1 min
lowest fast, 105 C 0    3565      574          22        3546      558          10        4051.1 min
====== =========== ==== ========= ============ ========= ========= ============ ========= ===========

A negative flip means that the output crossed half the supply before the
driven node did: the output devices are driven by the trigger nodes
themselves, so the output can switch while the driven node is still
moving. The falling half's MNQ does so at code 31, since it switches as
soon as SOURCE passes its threshold.

Each edge has its own K. MP2 and MNQ, which level the falling half's
turn-on and flip with the rising half's (design_notes.rst, section 3.9),
load SOURCE, so the falling ramp is 14 to 22 % longer than the rising
ramp at code 31 and 4 to 11 % longer at code 0, except at fast, 105 C,
where the two are equal because the falling half's own temperature slope
takes back what its larger K adds. The falling edge at 105 C sets both
code 0 at fast and code 31 at slow, 10.64 times apart.

The code-0 delay is set by the ramp, which is 85 to 88 % of the stage at
every corner. At code 31 the ramp is still three quarters of the stage, because the
short segment's channel charge and the drain junctions on the trigger node
are part of C_T; turn-on and flip together are 37 to 46 ps at slow. The peak
excursion of a trigger node beyond its rail is 31 to 37 mV at code 31,
slow, against 352 mV with the first cut's single long leg.

The leg currents are not n + 1 units of code 0 (unit_currents): the sink
side carries 31.1 % (tt) to 37.7 % (fast) too much at code 8 and about
10 % too much at code 31, because the short masters run at a lower Vds
than their legs, and codes 0 to 7 fall up to 6.1 % short by code 7. The
step of the delay from code 7 to code 8 (code_boundary) is therefore the
DAC's and not K's, and K at code 31 carries the short segment's excess
(design_notes.rst, section 2.22).

3. Split of Each Limit
----------------------

Each row of the specification is split into the terms below. The sizes of
the blocks follow from these allocations, and the last column gives the
measured figure and its run.

============================ ========= ============================================== ==========================================
Row                          Limit     Allocation                                     Measured (schematic)
============================ ========= ============================================== ==========================================
Full-code delay, slow        400 ps    per edge: ramp 340, turn-on and flip 40,       375.5 ps (-20 C), 380.8 ps (105 C),
                                       extracted wiring 20 of the 30 aimed at         full_code; met
Code-0 delay, fast           4 ns      per edge: ramp 3.5 ns, turn-on 0.55 ns,        4453.1 ps (-20 C), 4051.1 ps (105 C),
                                       flip 0.02 ns, drift of code 0 within 10 %      lowest_code; met
Supply, 1.08 to 1.32 V       4 %       per edge: trip-device DIBL 0.5, turn-on and    0.919 % (tt), 0.637 % (slow), 0.669 % (fast), supply_sweep; met
                                       flip 1.0, feed-through 0.5, legs 0.5,
                                       reference slope -2.5 to -3, masters'
                                       amplifiers 1.0, margin 1.0
Temperature, -20 to 105 C    4 %       ramp after trim 1.0, turn-on after trim 1.2,   1.940 % (tt), 2.897 % (slow), 3.676 % (fast), temperature_sweep; met
                                       flip 0.5, mirrors and the masters'
                                       amplifiers 0.3, margin 1.0
Stage sigma, code 3          3 %       local leg 1.1, trip Vt 0.7, turn-on 0.4,       1.351 to 2.208 % over ten seeds, mismatch; met
                                       C_T 0.3, layout 0.5, bias kickback 0.3
Supply noise, 7 MHz          2 % p-p   cell and legs alone 1.6, bias lines held to    0.929 % (falling; rising 0.900 %),
                                       the reference's slope by the feed-forward,     supply_noise; met
                                       receiver 0.1, margin 0.3
Power, 250 MHz, full code    1.0 mW    bias tree 0.15, ten cells 0.68, restorers      0.893 mW at tt, full_code; met
                                       and loads 0.06, receiver 0.02, feed-forward
                                       0.01, extracted wiring 0.03, margin 0.05
Model against transistors    5 %       three-term fit 1.5, block to line              not built
                                       composition 2.0, margin 1.5
============================ ========= ============================================== ==========================================

4. Where the Simulations Disagree
---------------------------------

The line departs from the budget in the following ways, each shown by the
runs named.

* Code 0 at fast falls 9.0 % from -20 to 105 C (4453.1 to 4051.1 ps,
  lowest_code), where the budget first allowed 6 %: slope code 1 shares
  the code-3 drift between the two edges, and the falling half, which
  trips on the nMOS threshold, keeps most of its own slope. The row is met
  because the falling K was raised with the falling half's regeneration,
  so the full-code row keeps 19.2 ps for the extracted wiring in place of
  30 ps.
* The falling half's larger K widens each stage's high pulse at code 3 by
  the difference of the two edges: 144.4 ps at tt, 259.9 ps at slow and
  16.4 ps at fast (supply_sweep, the corner's own supply). The code-3
  drift at fast rose from 3.196 to 3.676 % on the falling edge, which
  carries the nMOS slope.
* The power row spends more of its margin: MP2 still conducts against
  MNR2 for a short time at each rising input, and the wider MP2, MNQ, MNR1
  and MPR2 add switched capacitance, so full_code reads 0.893 mW at tt in
  place of 0.802 mW, about 0.92 mW once the wiring is extracted.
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
  read 0.802 mW at tt before the falling half was levelled.
* At 7 MHz the reference's supply slope did not reach the legs: an AC probe
  of the legs' current against VDD turned from -33.5 %/V at 1 kHz to
  +44.8 %/V (sink) and +52.5 %/V (source) at 7 MHz, and supply_noise read
  2.861 %. VBN and VBP held ideal gave 1.634 %, the cell and legs alone,
  which the budget now carries; the feed-forward gives 0.929 % at tt, and
  gave 1.214 and 1.111 % at slow and fast before the falling half was
  levelled (doc/design_notes.rst, section 5.6).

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
each. The extraction term of the power row is therefore 30 uW. The
levelled cell reads 0.893 mW at tt on the schematic (full_code, sign-off
run), about 91 uW more than the table's netlist, from the cell
array, so the row stands at about 0.92 mW on the extracted netlist, at
the aim and inside the 1.0 mW limit. The table was not measured again on
the levelled cell.
