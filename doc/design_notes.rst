.. ============================================================================
.. design_notes.rst -- design failures, their causes and fixes
.. ============================================================================

Delay Line Design Notes
=======================

Each note is a failure met while the line was built, with what caused it and
what mended it. Every figure names its bench and corner. All runs are on the
schematic netlist (leaf schematics netlisted by xschem, SPICE above them,
estimated wire loads); no layout exists yet. Section 5 keeps the rows that
are still open, with the attempts made on each.

1. Bias and Reference
---------------------

1.1 Code 0 read short before the bias had settled
    The first benches started the clock shortly after the supply ramp,
    before VBN and VBP had charged their MOS decoupling, so the legs ran far
    above one unit current and lowest_code printed 1.25 ns a stage. Every
    line bench now holds the clock still until the bias has settled and
    withholds its figures when the bias drifts more than 0.1 % over the
    window.

1.2 Bias drift after the clock starts at code 0
    When the clock starts, every stage's legs switch once a cycle and take
    channel charge from VBN. At code 0 the first cut's lines moved about
    3 mV (1.2 % of the unit current) and recovered with a time constant near
    300 ns. lowest_code counted edges from the stopped clock onward and took
    its delays over the last ten of 60 cycles; every line bench now counts
    from its first clock edge (section 4.12), and lowest_code takes its
    delays over five cycles after the masters' amplifiers have settled the
    lines (section 4.13).

1.3 Reference start-up too slow at the slow corner
    Both start-up paths were first followers that stack an nMOS and a pMOS
    threshold, more than 1.08 V at ss, -20 C. In the whole line at slow the
    reference left its zero state only after about 2.8 us, and full_code
    lost 160 edges. Each loop now has an injector with a single threshold
    (MSU5 pulls vp down, MSU6 pulls vg down), switched by an inverter that
    senses vn or vo (MSU1 to MSU4).

1.4 Compensation capacitor
    About 3 pF of cap_cmim beside the amplifier would have taken roughly
    eight times the area of a gate-oxide capacitor, so the compensation is
    an nMOS capacitor (MC1, 16/16 um, two fingers) held in inversion.
    reference_loop prints 67.2, 69.1 and 69.8 degrees at tt, slow and fast.

1.5 Wide single-finger devices
    Wide devices drawn as one finger did not behave as the same device split
    into fingers, so masters and legs of different finger counts did not
    track. Wide devices are split with ng, and each master has the finger
    width of the leg it feeds.

1.6 Reference drawn as a label grid
    The reference was drawn as a grid of devices joined by net labels, which
    hid its loops. It is now drawn with wires, one group per loop; its
    netlist is unchanged line for line, and reference_startup (started = 1)
    and reference_loop (67.2 degrees) print the same figures at tt.

1.7 Supply slope of the reference
    Every probe of the line showed both edges shortening as VDD rose, at
    every corner (supply_sweep: -4.37 % rising and -5.65 % falling at tt,
    1.08 to 1.32 V), while IREF itself rose 2.4 % over the range. A pMOS
    diode MPV over RV (rppd, 250 um) now draws (VDD - Vsg)/RV, and MPI, half
    of MPV, takes that current out of the summing node, so IREF falls as
    VDD rises, at 4.3 uA more supply current. With slope code 1, the line's,
    reference_slopes reads IREF 10.345, 10.056 and 9.752 uA at 1.08, 1.20
    and 1.32 V at tt, -5.89 % over the range (-5.68 % at slow, -6.25 % at
    fast). The core and trim copies are 1.28 times their first widths, so
    that IREF at code 1 is what code 2 gave before. The current that MPI
    takes grows with temperature, so the slope code was chosen again with it
    (section 5.5). The branch takes current from the summing diode MPS, and
    reference_headroom at slow fell from 20.5 to 2.07 mV (MPS at code 3),
    still met; at ff, 1.32 V, 105 C, wcs, code 0 leaves MPSC 11.5 mV in
    triode (signoff/pending, crossings).

2. DAC and Legs
---------------

2.1 Direct mirror error at full code
    The first DAC mirrored IREF straight into its binary branches, whose
    drains sat at different Vds, so the summed current did not follow
    (n + 1) units. The DAC is cascoded, with one always-on unit and five
    binary branches summed into the masters.

2.2 Leakage of switched-off branches
    An off branch still leaked into the bias lines when hot. The branch
    gates are switched by 1 um long devices and held off, and the source
    node of each off branch is parked at its rail.

2.3 Leg channel refill at full code
    A single long leg (8/1.5 um sink) forms its channel partly from its
    drain each time its rail-end switch closes. At code 31, tt, this pushed
    the sink trigger node 352 mV above VDD (full_code, tt) and cost about
    100 ps of ramp, so code 31 at slow read 445 and 499 ps against 400 ps.
    Each side now has two segments behind the one rail-end switch, a long
    one under a cascode for codes 0 to 7 and a short one (8/0.3 um n,
    12/0.2 um p) for codes 8 to 31, each selected by a static switch in its
    source. Both gates stay on the bias line, so no gate charge is switched
    at an edge and a deselected segment cannot leak onto the trigger node.

2.4 Leg drain-induced barrier lowering at low codes
    A weakly inverted leg at Vds 0.6 V carried 3.21 uA against its master's
    2.54 uA at 0.25 V, so code 0 ran short and code 3 moved with the supply.
    The long segment sits under a cascode, and its master is cascoded the
    same way, so leg and master see the same drain voltage. In a DC probe at
    code 3, tt, the leg currents move 2.1 % (sink) and 1.9 % (source) from
    1.08 to 1.32 V.

2.5 Cascode bias that moved with temperature
    A triode device set the first VCN, and its drop rose about 110 mV from
    -20 to 105 C as the mobility fell. That put the sink master's cascode 66
    to 79 mV into triode at code 7, slow, 105 C. VCN now comes from a diode
    over rppd, fed by the unit, code bits 0 to 2 and four fixed units, whose
    drop barely moves with temperature. dac_headroom reads 13.8 mV at -20 C
    and 2.0 mV at 105 C (slow). The window is narrow by construction: at
    code 7, slow, 105 C, VBN less the saturation voltages of cascode and long
    segment leaves about 6 mV for both margins, and a wider master cascode
    made its own margin worse, so master and leg cascodes stay identical.

2.6 Master headroom at code 31
    With the first master source and its replica switch, dac_headroom read
    -108 mV at slow, 105 C, code 31, taken from an ideal 10 uA IREF. The
    bench now runs the DAC from current_reference with real legs, and the
    DAC units run at half density; NCASCODE is fed from PG so that it boosts
    with the units. Every DAC device is in saturation at slow.

2.7 Settling of the bias lines
    With half-current long masters and 960 um2 on VBN, VBN needed 3.4 us to
    settle at code 0, slow. For codes 0 to 7 half of the pMOS input is now
    switched off, which doubles every unit, so the long masters copy their
    legs one to one and their gm doubles where the settling is slowest. NG
    and PG were each charged by one small current and took about 0.4 us to
    slew at start-up; NG is now fed from four units and PG from two input
    copies. After a 100 ns ramp the last bias line enters 0.1 % at 2.09 us
    (code 0, slow, -20 C), 1.58 us (code 3, slow) and 1.56 us (code 0,
    fast, 105 C); the reference alone needs 1.28 us at slow. Every line
    bench holds its clock for 2 us.

2.8 Decoupling against kickback
    The first cut carried 2560 um2 on VBN and 3200 um2 on VBP, which made
    every line bench wait 3 to 4 us while an ideal bias changed the code-31
    stage delay by 1 ps. The decoupling is now 960, 480, 80 and 80 um2 on
    VBN, VBP, VCN and VCP. One switching stage moves another's current
    0.56 % (sink) and 0.59 % (source) at code 3, tt, and 0.28 % at code 0
    (review_kickback). The kick falls more slowly than 1/C (3.2, 0.65 and
    0.56 % with 40, 480 and 960 um2 on VBN), so 0.3 % would take about twice
    the capacitance and twice the settling time; that trade is open.

2.9 Gain step at the segment boundary
    The short master was first made of two series pairs of leg fingers, and
    is now one pair (section 2.10); its mismatch cannot reverse the step
    from code 7 to code 8. With two pairs it carried 25 to 46 % less than
    two legs at code 8 and 9 to 19 % less at code 31, so the step at 7 to 8
    was -36 to -54 % instead of the nominal -11 %. With one pair
    code_boundary reads -40.4 % (rise) and -34.6 % (fall) at slow and
    -54.2 and -43.2 % at fast (slope code 2). The delay stays monotonic
    with a wide margin, but the two segments differ in gain, and part of
    the full-code figure rests on it.

2.10 Master current at full code
    With short masters at half the leg current the line drew 1.041 mW at
    tt, code 31 (full_code), against 1.0 mW. A split of the supply current
    by block (a one-off deck at tt, code 31, 250 MHz, with one supply a
    block) gave 0.749 mW in the cell array, 0.155 mW in the DAC, 0.067 mW in
    the reference, 0.057 mW in the edge restorers and 0.015 mW in the
    receiver. Each short master is now one series pair of leg fingers, a
    quarter of the leg current, and for codes 8 to 31 three quarters of the
    DAC's pMOS input are switched in (MPINH), so that every DAC unit, the
    cascode replicas and the NCASCODE feed carry a quarter of a leg unit
    there. In a DC probe at slow, 105 C the code-31 leg currents moved +2.0 %
    (sink) and -2.1 % (source), and the supply current of reference, DAC and
    two stages' legs fell from 278 to 214 uW. The master's offset is common
    to every stage, so the smaller master gate costs no stage matching. Its
    smaller gm lets VBN recover more slowly from the first cycles, so
    full_code waits 110 cycles before its window (section 4.9). The lower
    unit density left the nMOS units at -1.9 mV (dac_headroom, slow,
    -20 C), and the slope code's higher current at 1.08 V left the sink
    master's cascode at -1.5 mV at code 7, 105 C; MPB3 now feeds NCASCODE
    from three units, RCN is 25 um and MCPT 3.5 um wide, and dac_headroom
    reads 8.2 and 2.8 mV at -20 and 105 C (sign-off run).

2.11 Short segment selected in its drain
    The trigger nodes swing the full supply, and a deselected short segment
    couples that swing onto VBN and VBP through its gate-drain capacitance.
    In review_kickback with the switching stage's trigger nodes driven
    rail to rail, one stage moved another's current 1.66 % (sink) and
    2.41 % (source) at code 3; with the short segment's select moved to its
    drain this fell to 1.31 and 1.59 %, and in the whole line at code 3 the
    VBN and VBP ripple fell from 5.2 and 9.7 mV to 4.1 and 5.3 mV
    (line_code3, tt). At full code, though, the select's two junctions then
    sit on the trigger node, and code 31 at slow, 105 C went from 359.4 to
    398.0 ps (full_code), with 2 % more power. The select stays in the
    source; the bias kick and the spread it leaves are open (bias_kickback,
    stage_spread in signoff/pending).

2.12 Stage spread from the bias kick
    With mismatch off the stages of the line still differ: at code 3, tt,
    the stage sigma is 1.16 % rising and 1.79 % falling (mismatch with
    mismatch off), in a pattern that follows where the other stages'
    edges fall in the cycle, not a gradient. In a one-off deck of
    line_code3 at tt with VBN and VBP held by ideal sources at their
    operating points the same line gives 0.26 and 0.48 %, so about three
    quarters of the spread is the kick that the switching legs put on the
    shared bias lines (5.1 mV of VBN and 9.5 mV of VBP ripple at code 3,
    tt). More decoupling would lower the ripple in proportion but lengthen
    the recovery of section 4.9 in proportion too; the select in the drain
    (section 2.11) cut the ripple by a fifth at the cost of the full-code
    row. The spread is open (stage_spread, bias_kickback in
    signoff/pending).

2.13 Slow recovery of VBN and VBP
    When the clock starts after an idle time, the legs' rail-end nodes have
    floated higher than they do between two edges, and the first edges
    draw about 35 fC from VBN. The line then recovers through its master
    alone: an AC probe of the line's impedance at code 3 (reference, DAC
    and array at their operating point, clock low) gives 10.6 pF behind
    7.6 kOhm at tt and 11.0 kOhm at fast, 105 C, a time constant of 80 to
    114 ns, and in line_code3 at fast VBN needed 35 to 45 cycles to settle
    within the bench's 0.1 % drift check. Cutting the decoupling does not
    help: with a half and a quarter of it VBN still took 25 and 20 cycles,
    because the floating nodes of the legs keep creeping for many cycles,
    and the stage spread with mismatch off rose from 1.78 to 2.83 and
    4.24 % (line_code3, tt, one-off decks). For codes 0 to 7 the units of
    the low bits and the long master now meet at a summing node
    (sink_sum, source_sum), and an amplifier drives the line so that the
    summing node follows it; a helper diode of a sixth of the master holds
    the summing node's pole above the loop's crossover and is fed a sixth
    of the code current, so the master still carries n + 1 units. The
    amplifier's tail mirrors copies of the code current, so its gm and
    the loop's crossover follow the code. The line's impedance at code 3
    falls to 2.9 kOhm at tt and 3.8 kOhm at fast, and to 7.8 kOhm at
    code 0 against about 30 kOhm, with no peak in frequency at code 0, 3
    or 7 at tt, slow and fast. In one-off decks of line_code3 VBN then
    moves 0.03 % over a five-cycle window that starts at cycle 14 at fast,
    105 C (0.01 % at tt and slow), and at code 0, fast, over one that
    starts at cycle 11 of 25 MHz, against 35 to 45 and 28 cycles before.

2.14 Summing node joined to its line by a switch
    For codes 8 to 31 the summing node was first joined to VBN by an nMOS
    switch that carried the low bits' current. At ss, 1.08 V, -20 C VBN
    sits near 0.6 V, the switch barely conducted, sink_sum rose to VDD and
    VBN fell 39 mV at code 31. The low bits now have two cascodes each, one
    into the summing node and one into the line, steered by their gates
    (PCASCODE_LOW and PCASCODE_HIGH and their nMOS counterparts), so no
    switch carries a unit's current; bits 3 and 4 take the high line too.

2.15 Gate lines left charged at power-up
    A lone nMOS pass device passing NCASCODE (0.67 V at ss, -20 C) onto the
    steered gate line left the line at 0.85 V after the supply ramp of
    dac_headroom, since its Vgs was close to its threshold, and the low
    cascodes went into triode by 60 mV. Every steered line is passed by a
    transmission gate; a single pMOS pass on NCASCODE_HIGH left VBP at
    0.51 V at code 31, slow.

2.16 Offset of the masters' amplifiers
    The helper's share of the master current moves with the amplifier's
    offset as exp(Vos/nUT), so the offset becomes an error of the unit
    current. With a mirror load of unrelated size the source side's
    amplifier read -24 mV at ss, 1.08 V, 105 C, code 7. Part of it was
    leakage: the cascodes of bits 3 and 4, off at codes 0 to 7 with their
    unit's source parked at VDD, conducted 2 uA into VBP at 105 C; their
    gates now sit on the high steered line and are off. The rest was the
    pair's drain mismatch; each mirror device is now a fraction of its
    long master at the same current density, so its diode sits at the
    line's level. The offset is within 2.5 mV at every corner and code.

2.17 Helper ratio against temperature
    A single narrow helper (0.8/1.5 um against four-micron master
    fingers) took 8.9 % of the master current at -20 C and 9.5 % at
    105 C, and its feed, a narrow copy of the unit, moved the other way,
    so the sink master moved 1.2 % over the temperature range (DC
    operating points, code 3, tt). The sink helper is now three master
    fingers in series and its feed a 2/6 um copy of the 4/2 um unit, whose
    W/L tracks over temperature, trimmed to the helper's share. At the
    operating point (clock low, tt, slow and fast, -20 and 105 C) the sink
    master carries -0.9 to +0.3 % and the source master -1.4 to +1.6 % off
    n + 1 units at code 3, and +0.8 to +1.5 % and +1.2 to +2.9 % at code 0,
    where the helpers take a little less than their share.

2.18 Amplifier headroom at slow, code 7
    At ss, 1.08 V the sink line sits at 0.46 V for code 7, which leaves the
    pMOS pair and its tail 0.62 V. Tails made of DAC unit copies, whose
    overdrive is the unit's, ran 54 mV into triode (dac_headroom). Each
    tail now mirrors half-width unit copies through a wide diode in weak
    inversion, and the pairs are wide; dac_headroom reads 5.0 mV at -20 C
    and 2.5 mV at 105 C (slow, sign-off run) with the amplifiers' devices
    counted, against 8.2 and 2.8 mV on the corner landing.

2.19 Phase margin of the helper
    A helper of five master fingers in series has its gates on the summing
    node and a transit frequency 25 times lower than one finger, and the
    line's impedance peaked 14 to 84 % above its DC value at code 0 and 3;
    in line_code3 VBN overshot by 0.15 % and settled only after 22 cycles
    at fast. Three fingers and half-width tail copies give no peak, and
    VBN settles without overshoot.

2.20 Short masters at half current
    A short master of one leg finger at half the leg current would double
    its gm at full code. At ss, 1.08 V, 105 C it left the nMOS DAC's
    cascodes under VBP 39 mV in triode at code 31 (dac_headroom), so the
    short masters stay one series pair at a quarter of the leg current.

2.21 Floating segments at full code
    For codes 8 to 31 the long segments are deselected, yet their
    cascodes stayed biased, so each trigger node charged the deselected
    segment's drain node at every edge. The cascode replicas are now off
    for codes 8 to 31 (VCN near VSS, VCP near VDD), which removes that
    load and 12.5 uA of replica current: the cell array takes 584 uW in
    place of 682 uW at code 31, tt (one-off deck with one supply a block).

2.22 Unit currents across the segment boundary
    The DC bench unit_currents holds one stage's trigger nodes at the
    driven nodes' switching point (VDD - 0.5 V and 0.5 V) and reads each
    side's leg current at all 32 codes in units of code 0. The currents are
    not n + 1 units. The sink side carries 31.1, 19.5 and 37.7 % too much
    at code 8 (tt, slow, fast), where I(8)/I(7) is 1.53, 1.40 and 1.65
    against 1.125, and still 10 % too much at code 31 (35.2 units at tt).
    The source side is off by 7.7 % at most. Codes 0 to 7 fall short by up
    to 6.1 % at code 7. So the step from code 7 to code 8 that
    code_boundary reads (section 2.9) belongs to the DAC and not to K.

    The short master is an uncascoded series pair of leg fingers whose
    upper finger sits at 0.22 to 0.42 V of Vds, while the short leg's drain
    is the trigger node at 0.56 to 0.80 V. Three mends were probed with
    one-off DC decks, an ideal loop holding the short master's drain at the
    leg's level (unit_currents run folders, schematic):

    * the series pair kept, drain held: +20.1 % (sink, code 8, tt), because
      the pair's lower finger runs at 37 mV without the leg's drain-induced
      barrier lowering, so a pair of 4/0.3 um fingers carries 0.377 of one
      finger and not 0.5 at any drain level; dropped;
    * one narrow finger at a quarter of the leg current, drain held: 3.6,
      5.6 and 9.0 % worst (tt, slow, fast); the nMOS leg carries 4.02 to
      4.47 times a 2.25 um finger over the corners (narrow-width effect),
      the held level must sit within about 20 mV, and the master's offset
      sigma doubles;
    * one leg finger at half the leg current on the sink side, drain held:
      4.6, 3.9 and 9.5 % worst, leg over master 2.02 to 2.08 at every
      corner, but 21 uA more at code 31 (tt) than the DAC's 10 uA allowance.

    None is built. The rest of the error has two more causes: the units of
    codes 8 to 31 sit 0.9 to 2.5 % below a quarter of the codes 0 to 7 unit,
    and at code 0 the long leg carries 2.1 % (tt) to 7.1 % (fast) more than
    its master, whose cascode drain sits on the summing node near VBN while
    the leg's sits on the trigger node. A real drain-holding amplifier must
    stay under about 1.5 uS against the 10 pF on VBN to be stable, so it
    would take microseconds to charge VBN at start-up. The row
    unit_currents stays open (section 5.8).

3. Delay Cell
-------------

3.1 Falling edge against the supply
    In cell_probe (one cell between a driving and a load cell, with the
    two-segment legs and a fixed 2.5 uA unit) the first cell's falling edge
    moved -7.4 % at tt and -11.5 % at slow from 1.08 to 1.32 V at code 3.
    Most of the cell's own share was the flip: MP2 at 1/0.13 um pulled
    SOURCE up slowly, so the output edge followed the pMOS overdrive. MP2
    is now 3 um, MNQ 3 um, MPQ 4 um (each in two fingers) and MN1 1.5 um,
    which gives -4.8 % at tt, -7.4 % at slow and -3.7 % at fast. MP2 at 4
    and 5 um gave -6.5 to -7.0 % at slow but added 12 to 31 ps to the
    falling code-31 delay. The falling edge is still over 4 % at tt and slow
    (section 5).

3.2 Precharge feed-through
    The feed-through of the precharge devices pushes each trigger node away
    from its trip level by an amount that grows with VDD, so it lengthens
    the ramp at 1.32 V and offsets part of the negative slope, not adds to
    it. Half-size dummies driven by DB flattened the SINK step to 12 to
    13 mV but moved the code-3 delay -4.5 % (rise) and -8.1 % (fall) over
    the supply range at tt, so they were not kept.

3.3 Dead time and junction capacitance of the legs
    At code 3, tt, the trigger node stays within 20 mV of its precharge
    level for 420 to 460 ps after D while the long segment's cascode node
    settles, and this dead time shortens by about 23 ps over the supply
    range. The ramp itself shortens by 10 ps (rise) and 24 ps (fall),
    because the drain junctions on the trigger node lose capacitance as VDD
    rises. Together these are about -2.5 to -3 % an edge, and they come from
    the legs rather than the cell.

3.4 Driven nodes beyond the rails
    XA falls about 0.35 V below VSS and YB rises 0.20 to 0.25 V above VDD at
    code 31 at every corner. Halving MNR1 moved XA's minimum by only 15 mV,
    so the excursion comes from the gate-drain capacitance of the trip and
    regeneration devices dragging the 3 to 6 fF driven node along with the
    ramp, not from the reset devices.

    full_code and lowest_code now print the largest excursion of XA below
    VSS and of YB above VDD over every counted stage from the first clock
    edge, and own rows hold it to 200 mV. Weak holds that the trip device
    overrides were tried in the whole line (full_code at slow, lowest_code
    at fast, schematic): an nMOS of 0.15/1 um from XA to VSS and a pMOS of
    0.3/1 um from YB to VDD, each gated by its own trigger node, so they
    let go once the node regenerates. At code 31, slow, -20 C they cut XA
    from 386 to 250 mV and YB from 291 to 251 mV, still over 200 mV, and
    added 5 ps to the rising turn-on. At code 0 they moved the trip itself:
    the trip device must first carry the hold's current, so the rising
    turn-on at fast, 105 C grew from about 570 to 1418 ps and the output
    pMOS, which sees the same trigger node without a hold, switched first.
    That adds a term to K that follows the ratio of an nMOS hold to a pMOS
    trip device over process and temperature, and the holds' gates added
    about 3 fF to each trigger node. They were not kept, and the rows stay
    open (section 5.9).

3.5 Ratioed reset
    When D fell, MPR1 fought MN2 and MNR1 (0.3/0.13 um) fought MP1, so the
    reset depended on the nMOS/pMOS ratio that the skewed corners move.
    MNR1 is now 0.6 um, so it overpowers MP1 and releases MN2 before MPR1
    lifts SINK, and MNR2 is 2 um, so it overpowers MP2 when D rises.
    cell_probe passes every edge at sf and fs (27 C, and 1.08 V, -20 C) on
    code 31 and on code 3 at the three supplies.

3.6 Trip-device drain-induced barrier lowering
    review_trip_threshold at tt moves the nMOS trip level 4.67 mV (1.64 %)
    and the pMOS level 1.43 mV (0.36 %) from 1.08 to 1.32 V. A DC sweep of
    a 1 um nMOS at 1 uA gave 1.67 % at L = 0.3 um, 1.54 % at 0.8 um and
    1.15 % at 2 um at tt, and 3.23 % at 0.3 um against 1.71 % at 2 um at ff,
    105 C. No trip length that keeps the turn-on short meets the 1 % aim,
    so the trip devices and the reference's Vsg device stay at 0.3 um.

3.7 Cell drawn as a label grid
    The cell was drawn as a grid of devices joined by net labels. It is now
    drawn with wires: the input inverter at the left, the rising and falling
    halves side by side with their precharge and hold devices beside the
    nodes they reset, and the output stage at the right.

3.8 A function check that could not fail
    cell_probe first checked its edges with min() and max(), which the
    ngspice control language does not have, so every function flag read 1
    without checking anything. vecmin and vecmax replaced them before any
    figure above was taken.

3.9 Falling half slower than the rising half
    At code 31, slow, the falling half's turn-on plus flip was 82.7 ps at
    -20 C and 86.2 ps at 105 C against 45.4 and 44.4 ps for the rising half
    (full_code, schematic). The waveforms of stage 4 showed two causes.
    After YB falls, MP2 (3 um) pulled SOURCE up slowly, because SOURCE
    carries the pMOS leg drains and is the heavier trigger node, so MNQ
    reached its overdrive late. And the reset of each driven node by a
    0.6 um device was slow, so at the next edge MP2 still fought MNR2 and
    MPQ was still on while MNQ pulled Q down. A one-stage probe (three
    cells with a fixed bench bias, slow, -20 C, code 31) ranked the sizes,
    and the whole line judged them:

    * MP2 6 um, MNQ 5 um, MNR1 and MPR2 1 um, with the weak holds of
      section 3.4: turn-on plus flip levelled (51.5 and 52.8 ps at -20 C),
      but the falling stage grew to 400.4 and 406.9 ps and power at slow
      rose from 0.651 to 0.778 mW, because MP2 now fought MNR2 at every
      rising input for as long as YB stayed low;
    * MP2 5 um, MNQ 4 um, MPR2 2 um, no holds: 368.5 and 377.5 ps, but the
      falling turn-on plus flip was 16 and 11 ps over the rising one, and
      code 0 at fast read 3867.4 ps at 105 C;
    * MP2 6 um, MNQ 5 um, MNR1 1 um, MPR2 2 um, no holds: kept. The wider
      MPR2 clears YB before MP2 can fight MNR2 for long, and the wider MNR1
      clears XA so SINK is precharged before the falling half trips.

    The kept cell gives a turn-on plus flip of 46.2 (rise) and 45.7 ps
    (fall) at -20 C and 45.8 and 36.9 ps at 105 C (full_code, slow,
    schematic). MP2's drain and MNQ's gate add to SOURCE, so the falling
    ramp is about 23 % longer than before at code 31, which is the share
    the falling half needed at code 0 (section 5.1). Power at slow is
    0.724 mW (0.651 mW before). At code 3, fast the settled stage delays
    are now about 1590 ps rising and 1607 ps falling (line_code3, fast), so
    a stage widens a high pulse by about 17 ps where it shortened it by
    210 ps. cell_probe passes every edge at sf and fs
    (review/crossings.toml), where MNR2 must still beat the wider MP2.

4. Simulation and Benches
-------------------------

4.1 Time step too small at a stage flip
    The first sign-off runs stopped on a too small time step in lowest_code
    at fast, supply_sweep at every corner, supply_noise at tt,
    temperature_sweep at fast and mismatch sample 9. Every stop fell on a
    stage flip 150 to 350 ns after the clock started. There a Newton
    iterate of the kit's PSP models ends on a NaN, and ngspice-45 retries
    from that NaN with ever smaller steps instead of returning to the last
    accepted point, until the step reaches its minimum. The node named in
    the message (CLK while the clock is low, the reference's vg while it is
    high) plays no part, which is why the earlier probes of clock routes,
    gmin, KLU, abstol and integration order moved the stop without
    removing it. Every bench now runs at reltol = 1e-5 (abstol 100 pA, gear,
    KLU) and every line bench holds its step to 100 ps. This lowers the odds
    of the stop and does not remove its cause: on the netlist of the
    supply-sloped reference mismatch seed 7 still stopped at a stage flip
    264 ns into the run, with the step at 1.25e-22 s and CLK named, and a
    copy of that deck stopped at the same time point. The same copy with
    rshunt = 1e12, a 1 TOhm resistor from every node to ground (1.2 pA from
    a node at VDD), ran through the flip and the whole run, and gave a stage
    sigma of 2.002 %. Seed 1 with and without it gave stage means within
    0.2 ps of each other (2.072 against 2.074 % stage sigma), so rshunt
    joins the simulator options of every bench. The separate mismatch deck
    and the 250 ps steps of lowest_code and mismatch are gone; mismatch runs
    the code-3 deck. At reltol = 1e-4 every stage delay read 0.6 to 1.5 %
    low. The bench step_control runs the code-3 line at the 100 ps step and
    again at 50 ps with abstol 1 pA and prints the largest difference of any
    stage and edge (section 4.7 gives its result).

4.2 Loop variables in ngspice sweeps
    A control variable named run_index did not expand inside a list index,
    and "1p08" as a label was read as a number, so the sweep benches first
    ran one supply three times. The loops use index and labels such as v108.
    A file name built as window_$label.txt reads the variable "label.txt",
    so names are written window_{$label}.txt.

4.3 Temperature sweep at one temperature
    temperature_sweep set each temperature before reset, which restores the
    deck's temperature, so all five runs at tt ran at 27 C and printed
    1199.7 and 985.0 ps and a drift of 0.000 %, which would have passed the
    row. The temperature is now set after reset, each run reads the
    simulator's temperature back through a source that follows temper and
    writes it beside its taps, and the post-processing fails a run whose
    temperature (or supply, in supply_sweep) is not the one it was set to,
    and any two runs of a sweep with identical delays on both edges. Tests
    line_post-4.5 to 4.9 show each failure. Each point of the two sweeps is
    now its own deck, with the point's supply or temperature set after the
    corner's models (section 4.10).

4.4 Test runner counted a broken file as passed
    tests/all.tcl reported Total 1, Passed 1, Failed 0 and exited 0 for a
    test file that stopped while it loaded, because tcltest counts only the
    tests it reached. The runner now counts the tests written in every file,
    fails when fewer ran, and fails on every "Test file error" line. The
    planted case broken_test_file leaves a line that reads an unset variable
    between two tests; on that copy the runner prints that 28 of the 49
    written tests ran and exits 1.

4.5 Start-up judged against the supply
    reference_startup picked its nominal currents from the supply, so a run
    at the fast process and 1.08 V would have been judged against the slow
    corner's currents. The bench now compares each run with the 10 ns ramp
    of the same TRIM code (core current, PTAT to core and IREF to core
    within 1 %) and holds that run to windows that fit every corner: core 5
    to 15 uA, PTAT to core 0.08 to 0.6, IREF to core 0.8 to 1.6. At tt it
    prints a core of 8.97 uA, ratios of 0.232 and 1.134 and 16 of 16 runs
    started. The planted fault reference_injector_on_vn puts the drain of
    the PTAT loop's injector on vn, the net it senses, a slip of one label;
    the loop then stays off and the bench prints started = 0 at tt.

4.6 Margins read at the wrong moment
    full_code and lowest_code read the legs' Vds - Vdsat and split ramp from
    turn-on when the trigger node was 0.4 V from its rail, which overstated
    the leg margin. Both benches now split the stage at the driven node: the
    ramp ends when XA (YB) has left its rail by a tenth of the supply, the
    turn-on when it crosses half the supply, and the flip when the output
    does. The leg margin and the trigger-node level are read at the driven
    node's switching point, and the peak excursion of each trigger node
    beyond its rail is printed. On the first cut at tt this reads a leg
    margin of 43 mV and a sink overshoot of 352 mV (full_code, tt,
    schematic). With the two-segment legs and the redrawn cell full_code
    reads 14 mV at slow, -20 C and -24 mV at slow, 105 C: the short segment
    leaves saturation only once regeneration has pulled the trigger node
    down, after the ramp that sets the delay. lowest_code reads -18 to
    -25 mV on the long segment and its cascode for the same reason.

4.7 Control case for the step
    step_control runs the code-3 line at tt twice in one deck, at the 100 ps
    step and at 50 ps with abstol 1 pA, and prints the largest difference of
    any stage and edge. On the netlist with the supply feed-forward and
    rshunt it reads 0.038 % (falling edge; rising 0.002 %), with a mean
    rising stage delay of 1695.6 ps in both runs (step_control, tt, signoff
    sim, once).

4.8 Sign-off run time
    The sign-off run of .ci/run took 91 minutes on 8 cores with the sweeps
    running their points in sequence; temperature_sweep alone took 64 to
    70 minutes. The benches now start from the operating point (section
    4.9) and the sweeps run their points side by side (section 4.10), so no
    single run sets the length any more, but the warm-up cycles that the
    recovery of VBN needs grew, and the work in the run is about 560
    core-minutes: the run took 88 minutes. Each sweep's five or three points
    load the cores beyond signoff's eight jobs, so every run's limit is
    raised to cover a whole sign-off run. A run of full_code takes about
    1100 core-seconds, of lowest_code 750, of a sweep point 780 and of
    supply_noise 890 (signoff sim at tt, four benches side by side on the
    8 cores), so with three temperatures (section 4.11) the sign-off run
    holds about 520 core-minutes, 65 minutes on 8 cores if no core idles.
    The sign-off run on the supply feed-forward took 93 minutes, with the
    slope-code and crossing runs of this design sharing the cores for its
    first 40 minutes. The masters' amplifiers, the shorter warm-ups and
    windows of section 4.13 and the sweep points in sequence took the run
    to 226.3 and 255.9 core-minutes of CPU time (user plus system of all its
    children) in two runs of the same netlist on 8 cores (section 5.7).

4.9 First cycles after the operating point
    Every line bench now starts from the DC operating point with the clock
    low, in place of a 100 ns supply ramp and a 2 to 2.5 us hold; at code 3
    this read the same mean stage delay (1625.0 against 1624.6 ps,
    line_code3, tt) and saved 15 to 19 % of the run time. The run time is in
    the switching cycles, not in the hold. When the clock starts after a
    long idle time, the legs' floating rail-end nodes have risen further
    than they do between two edges, and the first edges draw VBN down: at
    code 3, tt, 105 C, VBN fell 6.8 mV within 50 ns and came back with a
    time constant near 125 ns (a one-off deck of line_code3 with the bias
    lines written out). The hold never covered this, which is why the
    sweeps withheld their figures at 105 C. The code-3 sweeps then waited
    45 cycles before their window, mismatch and supply_noise 35, full_code
    110 (section 2.10) and lowest_code 28 after its two stops; section 4.13
    gives the warm-ups that the masters' amplifiers allow.

4.10 Sweep points side by side
    supply_sweep and temperature_sweep ran their points one after another
    in one deck, so temperature_sweep alone took 64 to 70 minutes of the
    sign-off run. Each is now a command bench: benches/sweep.tcl writes one
    deck a point from benches/sweep_point.sp with the corner's models and
    cells, sets the point's supply or temperature after them, fails on a
    run that exits with an error or reports one, and then runs the same
    post. The points first ran all at once, so about 20 ngspice runs shared
    the 8 cores of a sign-off run and each run's CPU time grew with the
    load: a code-3 run of 32 cycles took 340 s of CPU with seven others
    beside it against about 8 s a cycle alone. The points now run one after
    another inside their worker (tests/sweep.test, sweep-2.5 fails two runs
    at once); the bench's warm-up of section 4.13 keeps the three points
    short.

4.11 Three temperatures in the sign-off sweep
    temperature_sweep ran five temperatures at each corner, 15 of the 45
    whole-line runs of the sign-off run. In
    that run every corner's code-3 delay moved monotonically or had its
    turning point near 27 C, so the largest departure from 27 C fell at
    -20 or 105 C on both edges (temperature_sweep, tt, slow and fast). The
    sign-off sweep now takes -20, 27 and 105 C, and `make temperature_long`
    runs the five-point sweep (temperature_sweep_long, 0 and 60 C added) at
    tt, slow and fast, where a turning point between the ends would show.
    Run once on the final netlist, it gives the same 2.080, 3.231 and
    3.389 % as the sign-off sweep: at 0 and 60 C no edge departs further
    from its 27 C value than at -20 or 105 C.

4.12 Edges counted after the warm-up only
    Every line bench but lowest_code counted its edges only from the start
    of its delay window, so the first high pulse after the clock starts,
    which dies at TAP6 to TAP8 in every code-3 run, showed in no figure.
    The post now follows every CLK edge from the first one to the window's
    end, counts a tap edge ahead of any clock edge as an extra, prints the
    errors inside the delay window apart (window_edge_errors) and withholds
    the delays only for those. CLK edges after the window's end are left
    out: a first version counted them too, and every code-3 run then lost
    the three edges that the record ends before they reach TAP8 (tests
    line_post-2.1 to 2.12). Function at code 3, 100 MHz, has its own row,
    function_code3, on the supply sweep's edges at every corner.

4.13 Warm-up and window of the line benches
    The delay window was ten cycles, and the warm-up followed the slow
    recovery of VBN (45 cycles at code 3, 110 at code 31, 28 at code 0).
    The stage delays in the window repeat from cycle to cycle once the bias
    has settled, so five cycles suffice, and the warm-ups follow the
    recovery of section 2.13 at the slowest corner: 15 cycles at code 3,
    35 at code 31 (VBP at fast, where the code-31 dip is now 4 mV in place
    of 18 mV, since the feed-forward no longer amplifies the cascode lines'
    disturbance onto the bias lines) and 11 after the stops at code 0.

5. Open Rows and Attempts
-------------------------

5.1 Code 0 at the fast corner
    The row asks for 4 ns or more at fast, -20 and 105 C. Four leg, cell and
    reference forms were tried, each in the whole line (lowest_code, fast,
    schematic):

    * single long legs, first cell: 1.84 ns at 105 C and 2.20 ns at -20 C;
    * two-segment legs, first cell: 2787 ps at 105 C and 3313 ps at -20 C;
    * two-segment legs, redrawn cell: 3840.6 ps at -20 C and 3178.0 ps at
      105 C;
    * the same with the reference's supply slope, the quarter-current short
      masters and slope code 1: 4087.1 ps at -20 C and 3552.1 ps at
      105 C, met at -20 C only.

    Code 31 at slow is 351.1 and 362.0 ps (full_code, slow, -20 and 105 C,
    sign-off run).
    The falling half sets the minimum at 105 C, where code 0 at fast falls
    13 % below its -20 C value: the slope code that balances the code-3
    drift of the two edges leaves the falling half's own slope in code 0.
    Slope code 0 would give 3859.7 ps at 105 C, still short, and it misses
    the temperature row at slow with 4.889 % (section 5.5). A capacitor
    switched onto the trigger node is ruled out, so the row stays open with
    its best figure.

    The masters' amplifiers of section 2.13 moved the row back: their
    helpers take a little less than their share at code 0, so the masters
    carry 1 to 3 % more than n + 1 units there, and lowest_code at fast
    reads 3970.4 ps at -20 C and 3459.6 ps at 105 C (sign-off run). This is
    no attempt at the row; the falling half's redesign takes it up.

    The fifth attempt levelled the falling half (section 3.9) and then set
    K per edge. The falling half had been the longer edge at code 31, slow
    and the shorter at code 0, fast, 105 C, so no common K could serve both
    rows. With its turn-on and flip brought to the rising half's, the added
    load on SOURCE raises the falling K, and code 0 at fast reads 4051.1 ps
    at 105 C and 4453.1 ps at -20 C (lowest_code, fast, schematic), met.
    Code 31 at slow reads 375.5 and 380.8 ps (full_code, slow, -20 and
    105 C), within the 400 ps row. The two ends now stand 10.64 times apart.
    The 370 ps aimed at, which would keep 30 ps for the extracted wiring,
    would leave code 0 at about 3960 ps, so K was set for the code-0 row,
    and 19.2 ps is kept for the wiring (signoff/pending, full_code_reserve).

5.2 Supply sensitivity at code 3
    The row asks for 4 % or less on each edge at every corner. Attempts,
    all at code 3:

    * single legs in a one-cell probe (first cut): -5.7 % rising and
      -5.9 % falling at tt; 4/3 um and 6/1 um legs gave 3.4 and 4.3 %,
      2/3 um and 3/1.5 um legs 2.3 and 4.2 %, but broke the full-code
      headroom;
    * two-segment legs, first cell (supply_sweep, tt): -4.41 % rising,
      -6.92 % falling;
    * two-segment legs, redrawn cell: 5.65 % at tt (rising 4.37, falling
      5.65) and 5.68 % at slow (rising 4.62, falling 5.68);
    * the same with the reference's supply slope (section 1.7): 1.372 % at
      tt, 1.157 % at slow and 1.007 % at fast, the rising edge worse
      (falling 0.27 to 0.30 %); with the supply feed-forward 1.394 %,
      1.178 % and 1.015 % (sign-off run).

    Both edges had one sign at every corner, so the slope of IREF cancels
    most of it; the row is met.
    With the masters' amplifiers and the new feed-forward the sign-off run
    reads 0.955 % (tt), 1.337 % (slow) and 0.690 % (fast).

5.3 Power at 250 MHz, code 31
    The first cut drew 0.877 mW at tt. The two-segment legs with the first
    cell drew 0.953 mW, and with the redrawn cell 1.041 mW (full_code, tt)
    against 1.0 mW. With the short masters at a quarter of the leg current
    (section 2.10) full_code read 0.906 mW at tt, 0.747 and 0.750 mW at
    slow (-20 and 105 C) and 1.091 mW at fast. The supply feed-forward
    (section 5.6) raised that to 0.974 mW at tt, 0.760 and 0.775 mW at slow
    and 1.207 mW at fast (full_code, sign-off run); the row is met at tt with
    2.6 % to spare. Its two stages take 31 uA at code 3 but 57 uA at
    code 31 (operating points of the AC probe, tt), because their gates sit
    on the cascode bias lines, and VCN falls from 0.560 to 0.401 V and VCP
    rises from 0.536 to 0.618 V as the code's low bits fill.

    The stages now sit on their own diodes, fed by fixed copies of the
    reference's bias, and run near weak inversion at about 4.4 uA each
    (section 5.6); the cascode replicas are off for codes 8 to 31, and with
    them the deselected long segments, which the trigger nodes had charged
    at every edge (section 2.21). full_code reads 0.802 mW at tt, 0.651 and
    0.661 mW at slow (-20 and 105 C) and 0.991 mW at fast (sign-off run),
    so the row keeps 0.118 mW against the 0.92 mW kept for the wiring of the
    drawn array (error_budget.rst, section 5).

5.4 Stage sigma at code 3
    The row asks for 3 % or less in each of ten fixed seeds. The first cut
    gave 1.24 to 2.23 %. The two-segment legs with the redrawn cell gave
    1.78 to 3.41 % over the ten seeds (mismatch, tt), seed 8 over. With the
    reference's supply slope and the quarter-current masters: 1.97 to
    2.95 % in nine of the ten seeds, seed 7 stopped by the simulator
    (section 4.1). With rshunt and the supply feed-forward all ten seeds
    run: 1.245 to 2.395 % (mismatch, tt, sign-off run), met. The new DAC
    devices come before the array in the netlist, so each seed draws other
    mismatch for the array than in the earlier run; the ten figures
    average 2.04 % against 2.23 % for the earlier nine.
    With mismatch off the same bench gives 1.16 % rising and 1.79 % falling,
    three quarters of it from the bias kick (section 2.12); the random part
    adds to that systematic part, and the falling edge, whose pMOS leg has
    half the gate area of the sink leg, is the worse one. With the masters'
    amplifiers the ten seeds give 1.747 to 2.511 % (sign-off run), and the
    spread with mismatch off is 1.17 % rising and 1.85 % falling at tt
    (line_code3, once): the decoupling is unchanged, so the kick is too.

5.5 Temperature drift at code 3
    The row was met on the first cut (3.49, 3.14 and 3.65 % at tt, slow and
    fast). The two-segment legs with the redrawn cell had no figure: VBN
    still drifted 0.13 to 0.15 % over the window at 105 C after the 2.5 us
    hold, because the first edges after a long idle time draw VBN down
    (section 4.9); read anyway, the falling edge gave 3.92, 3.05 and
    4.47 %, the rising edge at most 1.24 %. With slope code 2 and the
    reference's supply slope, temperature_sweep at tt read 3.39 % (falling;
    rising 0.23 %). The falling half trips on the nMOS threshold, which the
    reference does not follow, so the slope code was chosen to share the
    drift between the edges: reference_slopes gives IREF -3.9 % (code 2) and
    -6.5 % (code 1) at 105 C against 27 C at tt, and code 1 turns the
    rising edge's flat curve positive and cuts the falling one. Code 1 is
    the line's slope code; the core and trim copies of the reference are
    1.067 times wider, so that IREF at code 1 is the 10.06 uA that code 2
    gave. temperature_sweep: 2.075 % at tt (falling; rising 1.841 %),
    3.221 % at slow (rising, at 105 C) and 3.376 % at fast (falling, at
    105 C); with the supply feed-forward and three temperatures 2.080,
    3.231 and 3.389 % (sign-off run), met; the stretch row (2 %) is
    missed. With the masters' amplifiers the sign-off run reads 1.838 %
    (tt), 3.063 % (slow, rising) and 3.196 % (fast, falling); the stretch
    row is met at tt alone.

    The slope code was then checked at every corner (make slope_codes:
    temperature_sweep at -20, 27 and 105 C for each code at tt, slow and
    fast, from review/slope_codes.toml, on the netlist with the supply
    feed-forward). The largest departure from 27 C on either edge is
    listed in the following table; code 1 is taken from the sign-off run.

    ==== ======= ======= ======= ======================= ========================
    Code tt      slow    fast    Worst                   Code 0, fast, -20/105 C
    ==== ======= ======= ======= ======================= ========================
    0    3.673 % 4.889 % 2.337 % 4.889 %, rising, slow   4329.0 / 3859.7 ps
    1    2.080 % 3.231 % 3.389 % 3.389 %, falling, fast  4087.1 / 3552.1 ps
    2    3.096 % 1.864 % 4.442 % 4.442 %, falling, fast  3839.3 / 3178.3 ps
    3    4.512 % 1.555 % 5.622 % 5.622 %, falling, fast  3644.6 / 2933.2 ps
    ==== ======= ======= ======= ======================= ========================

    The last column is the least stage delay of lowest_code at fast at the
    two temperature ends for each code (make slope_codes; code 1 from the
    sign-off run), the code-0 drift beside the code-3 one: it falls 10.8 %
    from -20 to 105 C at code 0 and 19.5 % at code 3.

    Code 1 is the only code that meets 4 % at all three corners. The slow
    corner wants a higher code and the fast corner a lower one: at fast the
    falling edge at 105 C is 1.4 % (code 0) to 5.6 % (code 3) shorter than
    at 27 C, and at slow the rising edge at 105 C is 4.9 % (code 0) to
    0.7 % (code 3) longer, so no one code brings all three corners under
    the 2 % stretch row.

5.6 Supply noise at code 3
    The row asks for 2 % or less peak to peak of the line delay with a
    50 mV, 7 MHz sine on VDD. The first cut gave 2.34 % and the redrawn cell
    2.665 % (supply_noise, tt). With the reference's supply slope, which
    cancels the static slope, supply_noise read 2.861 % (falling edge;
    rising 2.314 %), the third attempt. A fit of each cycle's line delay to
    the sine gave 1.42 % amplitude on the falling edge and 1.13 % on the
    rising edge, nearly in opposite phase to VDD (153 to 160 degrees): the
    delay moved about 2.4 times as much as the cell's own static slope
    would give. The first supply_noise run on this netlist also withheld
    its figure, because the bias lines follow the sine and the drift check
    compared two single cycles at different phases; the check now takes
    each mean over a whole sine period (benches/supply_noise.sp).

    An AC probe of the legs' current against VDD (a one-off deck: reference,
    DAC and array at code 3, tt, with one sink and one source leg held in
    saturation 0.2 V from their rails) showed why. At 1 kHz the sink current
    falls 33.5 %/V and the source current 27.9 %/V, which is the reference's
    slope at work; by 1 MHz the phase has turned by about 80 degrees, and at
    7 MHz both currents rise with VDD, by 44.8 and 52.5 %/V. Three poles lie
    between IREF and a leg (the DAC's input diode, PG with its mirror gates,
    and the decoupled bias line itself, whose corner is near 3.5 MHz), and
    the drain junctions of the unit cascodes couple VDD straight onto VBN and
    VBP. Two one-off supply_noise decks on the same netlist bound the row:
    VBN and VBP held by ideal sources at their operating point gave 1.634 %
    (the cell and legs alone), and ideal sources that carry the reference's
    static slope at every frequency gave 0.329 %. In the AC probe, 5 pF on
    PG and NG with five times the decoupling on VBN and VBP still left 13 to
    18 %/V in phase with VDD at 7 MHz, because the gates of the select and
    rail switches ride on the supply; no passive network can make a bias
    line move against the supply, so the slope has to be fed forward.

    The DAC now feeds the supply forward onto each bias line, the fourth
    attempt. A common-source stage with its gate on a cascode bias line
    (VCP, which follows VDD, for the sink side; VCN, which follows VSS, for
    the source side) and a 26 kOhm rppd load turns VDD into a node that
    falls 1.65 times as fast as VDD rises (sink side) or rises 2.4 times as
    fast (source side), and a MIM capacitor (0.49 pF onto VBN, 0.6 pF onto
    VBP) carries that onto the line above its corner. The capacitor blocks
    DC, so no static figure moves. In the AC probe the legs' current then
    falls against VDD at every frequency up to 10 MHz, with its least in-
    phase part near 2.5 MHz, where the delay follows the cell alone. Two
    one-off supply_noise decks on the CI netlist with the stages added gave
    1.237 % (falling; rising 0.947 %) with these capacitors and 1.586 % with
    19 and 22 um squares in place of 18 and 20 um. The two stages draw 31
    uA at code 3, tt (the AC probe's operating point), and 57 uA at code 31
    (section 5.3). The sign-off run reads 1.23 % (falling; rising 0.947 %,
    supply_noise, tt), and the row is met.

    With the gates on the cascode lines the stages' gain followed the
    corner, and the same bench read 5.86 % at slow. Each stage now sits on
    its own diode, fed by a fixed copy of the reference's bias, with a
    capacitor to the rail that its gate must follow above about 1 MHz, and
    runs near weak inversion at about 4.4 uA. The masters' amplifiers hold
    the lines up to about 10 MHz and so fight a charge put onto them, so
    the sizes were chosen with an AC sweep of the legs' current against VDD
    at 7 MHz (reference, DAC and array at code 3, the legs' sensitivity
    taken from each line's response and the master's gm/I) at tt, slow and
    fast, matched to the slope that the reference gives at 1 kHz: -56 and
    -48 %/V (sink, source) at tt against -43 and -48 %/V at 1 kHz, -91 and
    -113 against -68 and -78 at slow, -16 and -26 against -33 and -38 at
    fast. Without any feed-forward the amplifiers leave 3.18 % at tt
    (one-off supply_noise deck). supply_noise read 1.055 % (falling;
    rising 0.938 %) at tt (sign-off run) and reads 0.929 % (falling; rising
    0.900 %) on the levelled cell of section 3.9, and 1.214 % (rising; falling
    1.071 %) at slow and
    1.111 % (rising; falling 0.909 %) at fast (signoff sim, once, before the
    last trim of the helpers' feeds).

5.7 CPU time of the sign-off run
    The corner landing's sign-off run was about 520 core-minutes, most of it
    warm-up while VBN and VBP recovered from the first edges. Three changes
    were tried, each with one-off decks of line_code3 and full_code:

    * less decoupling on VBN and VBP: a half and a quarter of it still left
      VBN settling for 25 and 20 cycles at fast, and the stage spread with
      mismatch off rose from 1.78 to 2.83 and 4.24 % at tt; not kept
      (section 2.13);
    * short masters at half the leg current, to double their gm at full
      code: the nMOS DAC's cascodes under VBP went 39 mV into triode at
      slow, 105 C; not kept (section 2.20);
    * amplifiers on the masters for codes 0 to 7, the feed-forward on fixed
      bias copies and the cascode replicas off above code 7, with five-cycle
      windows, warm-ups of 15, 35 and 11 cycles and the sweep points in
      sequence: kept. Each added DAC device costs time at every step of
      every line run, and a code-3 cycle takes about 19 % more CPU time
      than on the corner landing's netlist (one-off decks of 8 cycles).

    The sign-off run of .ci/run took 35.2 minutes of wall time and 226.3
    core-minutes of CPU time (user plus system of all its children) on 8
    cores, against about 520 core-minutes on the corner landing. A second
    clean-clone run of the same netlist gave every figure to the last digit
    again but took 43.8 minutes and 255.9 core-minutes, and a third, before
    rshunt = 1e11, 223.3 core-minutes. The CPU time of identical runs moves
    by about 13 % on this machine, so the 240 core-minutes aimed at are not
    held with margin, and ci_time stays in signoff/pending under 300. Its
    last runs, the mismatch seeds and supply_noise, ran with cores idle, so
    the wall time is longer than the CPU time over eight cores.

    On the levelled cell (section 3.9) the sign-off run of .ci/run took
    69.5 minutes and 469.2 core-minutes, with the same benches and one more
    DC bench (unit_currents, under a minute a corner). Every whole-line run
    took 9 to 17 minutes of wall time with eight runs at a time. On the same
    machine full_code at slow (its three runs, signoff sim) took 43.6
    core-minutes on the previous netlist, while up to six other single runs
    shared the machine, and 32.0 core-minutes on the levelled netlist alone,
    and a one-stage probe
    at code 3 took 29.3 and 29.1 s of CPU on the two cells. The levelled
    cell costs no more time to simulate than the previous one, as far as
    these runs show, and the rise follows the machine and its load. ci_time
    stays open with these figures.

5.8 Unit currents
    The row unit_currents asks that no leg current depart by more than 10 %
    from n + 1 units of code 0. The sink side departs by 31.1, 19.5 and
    37.7 % at code 8 (unit_currents, tt, slow and fast, schematic). The
    three mends probed in section 2.22 reach 3.6 to 9.5 % with an ideal loop
    holding the short master's drain, and none of them fits the DAC's
    current and stability budgets as drawn, so the row stays open with
    these records.

5.9 Driven nodes beyond the rails
    The rows driven_excursion_full_code and driven_excursion_lowest_code ask
    for 200 mV or less. The kept cell gives XA 386.1 mV below VSS at code 31,
    slow, -20 C (YB 290.7 mV above VDD), 355.7 mV at tt and 279.7 mV at
    fast, and at code 0 308.8 mV at slow, 261.7 mV at tt and 165.9 mV at
    fast (full_code and lowest_code, schematic, sign-off run). The weak holds of section
    3.4 brought code 31 at slow to 251 mV at the price of a hold term in K,
    and they were not kept. A smaller trip device would couple less onto
    the driven node but slows the turn-on that both range rows need, so
    the rows stay open with these figures.
