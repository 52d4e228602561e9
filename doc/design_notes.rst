.. ============================================================================
.. design_notes.rst -- design failures met on the first cut, cause and fix
.. ============================================================================

Delay Line Design Notes
=======================

1. Scope
--------

Each note below is a failure met while the first cut of the line was built,
with its cause and its fix. Every figure names its bench and corner. All runs
are on the schematic netlist (leaf schematics netlisted by xschem, SPICE above
them, estimated wire loads); no layout exists yet. Section 5 keeps the rows
that are still open, with the attempts made on each.

2. Bias and reference
---------------------

2.1 Code 0 read 1.25 ns before the bias had settled
    Cause: the first benches started the clock shortly after the supply
    ramp, before VBN and VBP had charged their MOS decoupling (ten time
    constants are about 4.3 us at code 0), so the legs ran far above one
    unit current and lowest_code printed 1.25 ns a stage. Fix: every line
    bench holds the clock still for 3 us (full code) or 4 us after the ramp
    and withholds its figures when the bias drifts more than 0.1 % over the
    window.

2.2 Bias drift after the clock starts at code 0
    Cause: when the clock starts, every stage's legs switch once a cycle and
    each takes channel charge from VBN. At code 0 the lines moved about 3 mV
    (1.2 % of the unit current) and recovered with a time constant near
    300 ns, longer than the window the bench first used. Fix: lowest_code
    counts edges from the stopped clock onward but takes its delays over the
    last ten of 60 cycles, when the drift printed by the bench is inside
    0.1 %.

2.3 Reference start-up too slow at the slow corner
    Cause: both start-up paths were followers that stack an nMOS and a pMOS
    threshold, more than 1.08 V at ss, -20 C. Shorter followers passed
    reference_startup, which read its currents 10 us after the ramp, but in
    the whole line at slow the reference left its zero state only after
    about 2.8 us, so the DAC was still charging when full_code started its
    clock at 3 us and the line lost 160 edges. Fix: each loop has an
    injector with a single threshold (MSU5 pulls vp down, MSU6 pulls vg
    down), switched by an inverter that senses vn or vo (MSU1 to MSU4). In
    a run by hand of the reference and the DAC alone at slow, the core runs
    within 1 us and VBN and VBP settle within 2 us. reference_startup now
    reads 2 us after the ramp; the earlier design fails it at slow, and the
    present one passes at tt, slow and fast.

2.4 Compensation capacitor
    Cause: about 3 pF of cap_cmim beside the amplifier would have taken
    roughly eight times the area of a gate-oxide capacitor. Fix: the
    compensation is an nMOS capacitor (MC1, 16/16 um, two fingers) held in
    inversion. reference_loop prints a phase margin of 67.2, 69.1 and 69.8
    degrees at tt, slow and fast.

2.5 Wide single-finger devices
    Cause: wide devices drawn as one finger did not behave as the same
    device split into fingers, so masters and legs of different finger
    counts did not track. Fix: wide devices are split with ng, and each
    master has the geometry of the leg it feeds.

3. DAC and legs
---------------

3.1 Direct mirror error at full code
    Cause: the first DAC mirrored IREF straight into its binary branches,
    whose drains sat at different Vds, so the summed current did not follow
    (n + 1) units. Fix: the DAC is cascoded, with one always-on unit and five
    binary branches summed into the master sink and source.

3.2 Leakage of switched-off branches
    Cause: an off branch still leaked into the bias lines when hot. Fix: the
    branch gates are switched by 1 um long devices and held off, and the
    source node of each off branch is parked at its rail so that it draws
    nothing from VBP or VBN.

3.3 Master replica
    Cause: the master sink and source copied the legs but not their
    rail-end switches, so a running leg saw a different source voltage from
    its master. Fix: each master has a replica switch held on in series.

3.4 Source leg slowed the falling edge
    Cause: a 24/1 um source leg put so much drain capacitance on the falling
    trigger node that the falling half ran well behind the rising half at
    code 3. Fix: the source leg is 12/0.5 um in two fingers, which
    still holds 0.3 V of saturation voltage at code 31, slow.

4. Simulation
-------------

4.1 Time step too small
    Cause: the dummy stage that loads Q8 had its trigger nodes tied to the
    rails, so its regenerating nodes floated whenever Q8 was high, and
    lowest_code stopped with a time step too small, reported on CLK, each
    time stage 8 flipped. A 20 fF clock route, rshunt, gmin and a lower
    integration order did not help. Fix: the dummy is a full ninth stage with
    its own legs and trigger nodes, so Q8 drives exactly the load of Q1 to Q7
    and no node floats.

    The same stop then came later in the run, 2 to 23 ns after a clock edge
    while a stage flipped: in lowest_code at tt and fast, in line_code3 at
    tt and 125 MHz, and in supply_sweep and temperature_sweep at fast. One
    run each was tried on a failing case. On lowest_code at tt, trapezoidal
    integration and vntol = 10 uV still stopped, while a 250 ps maximum step
    and abstol = 100 pA each ran through. On line_code3 at tt, maxord = 2
    still stopped, while abstol = 100 pA, reltol = 1e-3 and the KLU solver
    ran through. On lowest_code at fast with both the 250 ps step and
    abstol = 100 pA, itl4 = 100 and reltol = 1e-3 still stopped, while KLU
    and trtol = 1 ran through to 5.1 us.

    Every bench now runs with KLU and abstol = 100 pA, and lowest_code and
    mismatch hold the step to 250 ps; line_code3 keeps 500 ps, with which
    its tt run completes. This is not a fix. Each probe ran one case over a
    short span, and the sign-off run with these settings still stopped in
    lowest_code at fast (-20, 27 and 105 C), supply_sweep at every corner,
    temperature_sweep at fast, supply_noise at tt and mismatch sample 9,
    once with the trouble reported on the reference's vg node. The cause is
    not found; the rows without a figure stand in signoff/pending. Looser
    tolerances (reltol = 5e-3, vntol = 50 uV, rshunt = 1e11) are suggested
    for such stops in the IHP Open PDK thread "SG13G2_IOPad ngspice
    transient trouble with diode instance" and are not tried yet; the thread
    "Transient simulation converges on one computer but not on another"
    reports that such stops can differ from machine to machine.

4.2 Loop variables in ngspice sweeps
    Cause: a control variable named run_index did not expand inside a list
    index, and "1p08" as a label was read as a number. The sweep benches
    then ran one supply three times. Fix: the loops use index and labels such
    as v108.

4.3 Sign-off run time
    The whole sign-off run took 47 to 56 minutes on 8 cores, against the 30
    of the plan. The 250 ps step and the 4 us of stopped clock make each line run
    longer than planned, and the sweeps run their supplies and temperatures
    in sequence in one deck, so temperature_sweep at tt and slow passed the
    30-minute limit of a run.

5. Open rows and attempts
-------------------------

5.1 Supply sensitivity at code 3
    The limit is 4 %. The legs are short enough to hold 0.3 V of saturation
    voltage at code 31, slow, and at code 3 they run in weak inversion, where
    drain-induced barrier lowering raises the leg current by about 12 % from
    1.08 to 1.32 V. In a probe of one cell with its legs, ideal bias and
    ideal masters at tt (not kept as a bench), the delay moved -5.7 %
    (rising) and -5.9 % (falling) over the range. The larger
    feed-through of the precharge devices at the high supply offsets part of
    it.

    Attempt 1, same probe: sink leg 4/3 um and source leg 6/1 um gave 3.4
    and 4.3 %. Attempt 2, same probe: sink leg 2/3 um and source leg
    3/1.5 um gave 2.3 and 4.2 %.
    Both raise VBN to 0.85 to 1.11 V at code 31, which leaves no headroom on
    the trigger node and breaks the full-code delay. The first-cut legs stay;
    the row needs a leg that is long at code 3 and short at code 31, for
    example a code-switched pair of legs per stage.

5.2 Delay range
    The first cut spans a ratio of about 8 from code 0 to code 31 at tt
    where equation 1 with K near 3.9 ns predicts about 18. At code 0 the ramp
    is 1.9 ns (rising) and 2.4 ns (falling) against 3.9 ns in the budget
    (lowest_code, tt), and at code 31 it is 227 ps against 122 ps (full_code,
    tt). At code 31 each leg must
    refill its channel before it delivers its current. At code 0 the unit
    current or the trigger-node capacitance must differ from the budget, and
    the two are not yet measured apart. The full-code and code-0 rows are
    open in signoff/pending.

5.3 Trip threshold of the nMOS trip device
    review_trip_threshold at tt moves the nMOS trip level 5.0 mV (1.67 %) from
    1.08 to 1.32 V with MN1 at L = 0.3 um, over the 1 % aim of the budget. The
    pMOS trip device moves 1.49 mV (0.38 %).

5.4 Precharge feed-through on the trigger nodes
    review_trigger_step at tt shows the trigger nodes stepping away from the
    trip level 50 ps after D by 57 to 107 mV (sink) and 60 to 85 mV (source)
    from 1.08 to 1.32 V. The step comes from the gate overlap of the precharge
    devices MPR1 and MNR2 and grows with the supply, by 49 mV (sink) and
    25 mV (source) over the range, 12.5 % and 8.3 % of the swing to the trip
    level, so the ramp grows with the supply.

5.5 DAC headroom at 105 C
    dac_headroom at the slow process and 1.08 V prints a least saturation
    margin of 26.7 mV at -20 C and -108.3 mV at 105 C at code 31. The own row
    dac_headroom is open in signoff/pending.
