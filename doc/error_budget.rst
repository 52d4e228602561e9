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

The first term is the ramp of the trigger node by one threshold, the second is
the turn-on of the trip device and dt is the flip of the thyristor pair. With
I = (n + 1) * I_unit for code n, the ramp is K / (n + 1), where
K = C_T * V_trip / I_unit, and the turn-on scales as (n + 1)^(-2/3).

The budget takes K = 3.9 ns at tt (C_T near 20 fF, V_trip near 0.45 V,
I_unit near 2.3 uA). K moves by +17 % at the slow corner and -15 % at the fast
corner, because rppd, the junctions and the wire loads move together and only
the gate oxide moves against them. The turn-on term is 1.11 ns at code 0, tt,
and moves with K^(2/3). The flip is taken as 50 ps at tt, 60 ps at slow and
40 ps at fast.

2. Terms by Code and Corner
---------------------------

The following table gives the three terms at 27 C, evaluated by hand from
section 1. All values are in ps.

====== ====== ====== ======= ====== ======
Corner Code   Ramp   Turn-on Flip   Total
====== ====== ====== ======= ====== ======
tt     0      3900   1110    50     5060
tt     3      975    441     50     1466
tt     31     122    110     50     282
slow   0      4563   1232    60     5855
slow   3      1141   489     60     1690
slow   31     143    122     60     325
fast   0      3315   996     40     4351
fast   3      829    395     40     1264
fast   31     104    99      40     242
====== ====== ====== ======= ====== ======

At -20 and 105 C the budget holds each term to its 27 C value within its
temperature allocation of section 4 (ramp 1.0 %, turn-on 1.2 %, flip 0.5 %
of the code-3 delay), because the slope trim sets the reference current to
follow C_T * V_trip. The simulated terms at the ends of the range are in
section 3.

3. Simulated Terms
------------------

The terms were measured on stage 4 of the whole line, schematic netlist, by
full_code (code 31, 250 MHz) and lowest_code (code 0, 25 MHz) in the
sign-off run. The ramp runs from the input crossing half the supply to the
trigger node reaching the trip level, the turn-on from there to the driven
node crossing half the supply, and the flip from there to the output
crossing half the supply. The stage delay is the largest mean delay of any
stage and edge. lowest_code has no figure at fast (doc/design_notes.rst,
section 4.1). All values are in ps.

======= ======= ==== ============ ============= ============ ============= ===========
Bench   Corner  Code Rise ramp    Rise turn-on  Fall ramp    Fall turn-on  Stage delay
======= ======= ==== ============ ============= ============ ============= ===========
full    tt      31   227          139           171          75            382
full    slow    31   254          158           202          93            445
full    slow    31   305          165           217          90            499
        105 C
full    fast    31   217          121           155          60            347
lowest  tt      0    1901         843           2428         39            2912
lowest  slow    0    2094         1329          2518         693           3704
======= ======= ==== ============ ============= ============ ============= ===========

The flip is 3 to 31 ps on the rising edge and 46 to 87 ps on the falling edge
at code 31, and 104 to 271 ps at code 0. The least Vds - Vdsat of the local
legs at their trip point is 337 mV (full_code, slow, 105 C) and 578 mV
(lowest_code, slow).

4. Split of Each Limit
----------------------

Each row of the specification is split into the terms below. The sizes of the
blocks follow from these allocations.

============================ ========= ==================================================
Row                          Limit     Allocation
============================ ========= ==================================================
Full-code delay, slow        400 ps    ramp 143, turn-on 130, flip 60, extracted wiring
                                       30, margin 37
Code-0 delay, fast           4 ns      ramp 3.3 ns, turn-on 0.9 ns or more, margin 5 %
Supply, 1.08 to 1.32 V       4 %       trip-device DIBL 1.0, turn-on and flip 1.0, local
                                       legs 0.7, reference 0.5, charge sharing 0.3,
                                       margin 0.5
Temperature, -20 to 105 C    4 %       ramp after trim 1.0, turn-on after trim 1.2, flip
                                       0.5, mirrors 0.3, margin 1.0
Stage sigma, code 3          3 %       local leg 1.1, trip Vt 0.7, turn-on 0.4, C_T 0.3,
                                       layout 0.5, bias kickback 0.3; 1.5 % RSS
Supply noise, 7 MHz          2 % p-p   static slope 0.8, bias coupling 0.4, receiver 0.1,
                                       margin 0.7
Power, 250 MHz, full code    1.0 mW    bias tree 0.19, cells 0.25, restorers and loads
                                       0.07, receiver 0.05, margin 0.44
Model against transistors    5 %       three-term fit 1.5, block to line composition 2.0,
                                       margin 1.5
============================ ========= ==================================================

The rows follow from section 2 as below.

* Full-code delay: 325 ps of the three terms at slow plus 30 ps of wiring
  leaves 45 ps under 400 ps.
* Code-0 delay: 4351 ps at fast is 8.8 % above 4 ns.
* Supply: the ramp depends on VDD only through the trip device's DIBL and the
  legs' output conductance, because the trigger node swings by one threshold
  from its rail. The turn-on and flip terms scale with the overdrive of the
  trip device and take the next share.
* Temperature: the trim sets the reference slope so that the ramp follows
  C_T * V_trip; the turn-on term keeps its own slope and takes the largest
  share.
* Stage sigma: the local leg is sized for 1.1 % at code 3 (about 40 um2 of
  sink gate and 13 um2 of source gate) and the trip device for 3 mV (about
  0.5 um2).
* Power: CV^2f of the cells, restorers and tap loads at 250 MHz, plus the
  static current of the reference and the DAC at code 31.

5. Where the Simulations Disagree
---------------------------------

The first cut departs from the budget in five ways, each shown by the runs
of section 3.

* The full-code ramp is 227 ps at tt against 122 ps. When a rail-end switch
  opens, the leg's source floats up and its channel empties, and every edge
  must refill it before the leg delivers its current. The ramp term at code
  31 must therefore carry the channel refill, and the full-code row misses
  400 ps at slow by 45 to 99 ps.
* The code-0 ramp is 1.9 to 2.4 ns against 3.9 ns at tt. The feed-through
  of the precharge devices moves the trigger node away from the trip level
  (review_trigger_step), which lengthens the ramp, so the unit current or
  the trigger-node capacitance must differ from the budget; the two are not
  yet measured apart. The code-0 delay at tt is 2.6 to 2.9 ns, so the range
  from code 0 to code 31 is about 8 where equation 1 gives 18.
* The turn-on term is not symmetric. The nMOS trip device of the falling half
  turns on in 39 ps at code 0, tt, against 843 ps for the pMOS trip device
  of the rising half. The cause is not yet split out.
* The legs are 8/1.5 um (sink) and 12/0.5 um (source), 12 and 6 um2 of gate
  against 40 and 13 um2 in the budget. Legs of budget area cannot reach 0.3 V
  of saturation voltage at code 31 within the trigger-node headroom at slow
  (doc/design_notes.rst, section 5.1), so the mismatch share of the local
  leg is larger than 1.1 %. The mismatch bench at tt gives 1.32 to 2.28 %
  in nine of ten samples, still under the 3 % row.
* The supply share of the local legs is larger than 0.7 %. In weak inversion
  at code 3 the legs' drain-induced barrier lowering moves their current by
  about 12 % over 1.08 to 1.32 V.

The allocations of section 4 stand as targets. The blocks are to be resized
against them once the leg is split into a long device for low codes and a
short one for high codes.
