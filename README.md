# Eight-Tap Thyristor Delay Line

This is a current-programmed eight-tap delay line, a hard IP block for the clock and self-timing paths of a processor on IHP SG13G2. It is built from sg13_lv devices at 1.2 V. Each stage is a CMOS-thyristor delay cell with static triggering: a control current ramps a precharged trigger node by one threshold, and the cross-coupled pair then regenerates, so the stage delay is close to C·|Vtp|/I. A 5-bit code sets n + 1 unit currents for a stage delay from 400 ps to 4 ns, and a 2-bit trim sets the temperature slope of the reference.

The project is signed off by `signoff` (see `signoff help`), a tool that it needs beside ngspice, xschem, Tcl with tcltest, Python 3 and the IHP SG13G2 kit under $PDK_ROOT. Only a last line of SIGNOFF PASS from `signoff run` is signed off; SIGNOFF OPEN means that every failing item is listed in signoff/pending.

## 1. Block Diagram

The clock is squared by an inverter-chain receiver and passes through eight delay cells. The receiver output and every cell output are buffered by identical edge restorers onto TAP0 to TAP8, so each stage delay is a tap-to-tap interval.

```
    TRIM[1:0]            CODE[4:0]
        |                    |
  +-----v-----+  IREF  +-----v------+  VBN VBP
  | current_  |------->| current_   |==================+
  | reference |        | dac        |                  |
  +-----------+        +------------+                  |
                                        +--------------v---------------+
  CLK -->[input_receiver]--D0--+------->| cell_array                   |
                               |        |  8 x delay_cell, local legs, |
                               |        |  dummy stage on Q8           |
                               |        +--+----+---- ... ----+-------+
                               |           Q1   Q2            Q8
                               v           v    v             v
                        [edge_restorer] x 9 (one for D0 and each Qk)
                               |           |    |             |
                             TAP0        TAP1 TAP2   ...     TAP8
```

## 2. Ports

The ports of the top level, delay_line in spice/delay_line.spice, are listed in the following table.

| Port         | Direction | Function                                              |
|--------------|-----------|-------------------------------------------------------|
| CLK          | in        | clock, full-swing CMOS                                |
| CODE0..CODE4 | in        | delay code n, static; each stage runs at n + 1 units  |
| TRIM0..TRIM1 | in        | temperature-slope trim of the reference, static       |
| TAP0..TAP8   | out       | TAP0 after the receiver, TAPk after stage k           |
| VDD, VSS     | supply    | 1.08 to 1.32 V                                        |

## 3. Results

The figures below come from `signoff run signoff/delay_line.toml` on the schematic netlist (leaf schematics netlisted by xschem, SPICE above, estimated wire loads). No layout exists yet, so no figure is extracted. Rows that are not met stand in signoff/pending with their reasons, and "no figure" marks a run that stopped on a too small time step or passed its 30 minutes. Every row of the specification is listed in the following table.

| Row                               | Limit         | Result                                                   | Bench, corner                 |
|-----------------------------------|---------------|----------------------------------------------------------|-------------------------------|
| Edges at 250 MHz, code 31, tt     | 0             | 0                                                        | full_code, tt                 |
| Edges at 250 MHz, code 31         | 0             | 0 at tt, slow (-20 and 105 C) and fast                   | full_code, every corner       |
| Edges at 25 MHz, code 0           | 0             | 0 at tt and slow; no figure at fast                      | lowest_code, every corner     |
| Stage delay, code 31              | 400 ps or less| 445 ps (-20 C), 499 ps (105 C); 382 ps at tt             | full_code, slow               |
| Stage delay, code 0               | 4 ns or more  | no figure at fast; 2591 ps at tt, 3484 ps at slow        | lowest_code, fast             |
| Supply sensitivity, code 3        | 4 % or less   | no figure                                                | supply_sweep, every corner    |
| Temperature drift, code 3         | 4 % or less   | no figure                                                | temperature_sweep, every corner |
| Stage sigma, code 3               | 3 % or less   | 1.32 to 2.28 % in 9 of 10 samples; sample 9 stopped      | mismatch, tt                  |
| Supply noise, 7 MHz on VDD        | 2 % p-p       | no figure                                                | supply_noise, tt              |
| Power, 250 MHz, code 31           | 1.0 mW or less| 0.877 mW                                                 | full_code, tt                 |
| Reference headroom                | 0 mV or more  | 20.5 mV                                                  | reference_headroom, slow      |
| Reference start-up                | 1             | 1 at tt, slow and fast                                   | reference_startup             |
| Reference phase margin            | 45 deg or more| 67.2, 69.1 and 69.8 deg at tt, slow and fast             | reference_loop                |
| Model against transistors         | 5 % or less   | model not built                                          | model                         |
| DAC headroom (own row)            | 0 mV or more  | 26.7 mV at -20 C, -108.3 mV at 105 C                     | dac_headroom, slow            |

At tt on code 3 (line_code3, `make run`) the mean stage delay is 1092 ps, 1196 ps on the rising edge and 985 ps on the falling edge.

## 4. Use

Two commands drive the project:

```
make run     # whole line at tt on code 3: the nine tap times and the stage delays
make test    # netlists, Tcl tests of the measurement code, signoff on each configuration
```

`make review` runs the own review benches once (results in doc/design_review.rst). CI runs `bash .ci/run`, which installs what it uses, calls `make test` and prints signoff/pending.


## 5. Files

The sources are arranged as listed in the following table.

| Path                           | Contents                                                   |
|--------------------------------|------------------------------------------------------------|
| xschem/                        | leaf schematics: reference, DAC, delay cell, receiver, restorer |
| spice/delay_line.spice         | top level, hand-written                                    |
| scripts/device_sizes.tcl       | size table of every leg, master, cascode, switch and decoupling device |
| spice/cell_array.spice         | cell array, generated by scripts/gen_cell_array.tcl        |
| spice/stage_legs.spice         | one stage's legs for block testbenches, generated by scripts/gen_cell_array.tcl |
| xschem/current_dac.sch         | generated by scripts/draw_current_dac.tcl                  |
| benches/                       | ngspice decks and the Tcl post-processing of the line benches |
| tests/                         | tcltest tests of the measurement code, planted faults      |
| signoff/                       | sign-off configuration, locked limits, pending list        |
| doc/                           | error budget, design review, design notes                  |
