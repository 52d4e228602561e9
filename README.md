# Eight-Tap Thyristor Delay Line

This is a current-programmed eight-tap delay line, a hard IP block for the clock and self-timing paths of a processor on IHP SG13G2. It is built from sg13_lv devices at 1.2 V. Each stage is a CMOS-thyristor delay cell with static triggering: a control current ramps a precharged trigger node by one threshold, and the cross-coupled pair then regenerates, so the stage delay is close to C·|Vtp|/I. A 5-bit code sets n + 1 unit currents for a stage delay from 400 ps to 4 ns, and a 2-bit trim sets the temperature slope of the reference.

The project is signed off by `signoff` (see `signoff help`), a tool that it needs beside ngspice, xschem, Tcl with tcltest and the IHP SG13G2 kit under $PDK_ROOT. Only a last line of SIGNOFF PASS from `signoff run` is signed off; SIGNOFF OPEN means that every failing item is listed in signoff/pending.

## 1. Block Diagram

The clock is squared by an inverter-chain receiver and passes through a dummy stage and eight delay cells. The dummy stage's output and every cell output are buffered by identical edge restorers onto TAP0 to TAP8, so each stage delay is a tap-to-tap interval and TAP0 to TAP1 spans stage 1 alone. Each side of each stage draws its current through one of two leg segments behind one rail-end switch: a long, cascoded segment for codes 0 to 7 and a short one for codes 8 to 31, selected statically by SELHI. For codes 0 to 7 an amplifier on each master drives its bias line, so that the lines take up the load of the running legs within about 15 cycles at 100 MHz instead of 45. The reference's current falls slightly as VDD rises, to offset the cell's own supply slope, and the DAC feeds the supply forward onto VBN and VBP through two MIM capacitors from stages on fixed bias currents, so that this slope still reaches the legs above the bias lines' corner (a 7 MHz ripple on VDD).

```
    TRIM[1:0]            CODE[4:0]
        |                    |
  +-----v-----+  IREF  +-----v------+  VBN VBP VCN VCP SELHI SELHIB
  | current_  |------->| current_   |=======================+
  | reference |        | dac        |                       |
  +-----------+        +------------+                       |
                                   +------------------------v-------+
  CLK -->[input_receiver]--D0----->| cell_array                     |
                                   |  dummy stage, 8 delay_cells,   |
                                   |  load stage; two leg segments  |
                                   |  per side                      |
                                   +--+------+----- ... -----+------+
                                      Q0     Q1              Q8
                                      v      v               v
                              [edge_restorer] x 9 (one for Q0 and each Qk)
                                      |      |               |
                                    TAP0   TAP1    ...     TAP8
```

## 2. Ports

The ports of the top level, delay_line in spice/delay_line.spice, are listed in the following table.

| Port         | Direction | Function                                              |
|--------------|-----------|-------------------------------------------------------|
| CLK          | in        | clock, full-swing CMOS                                |
| CODE0..CODE4 | in        | delay code n, static; each stage runs at n + 1 units  |
| TRIM0..TRIM1 | in        | temperature-slope trim of the reference, static; code 1 is used |
| TAP0..TAP8   | out       | TAP0 after the dummy stage, TAPk after stage k        |
| VDD, VSS     | supply    | 1.08 to 1.32 V                                        |

## 3. Results

The figures below come from the sign-off run of `.ci/run` (`signoff run signoff/delay_line.toml`) on the schematic netlist: leaf schematics netlisted by xschem, SPICE above them, estimated wire loads. No layout exists yet, so no figure is extracted. Rows that are not met stand in signoff/pending with their reasons. Every row of the specification is listed in the following table.

| Row                               | Limit          | Result                                                     | Bench, corner                   |
|-----------------------------------|----------------|------------------------------------------------------------|---------------------------------|
| Edges at 250 MHz, code 31, tt     | 0              | 0                                                          | full_code, tt                   |
| Edges at 250 MHz, code 31         | 0              | 0 at tt, slow (-20 and 105 C) and fast                     | full_code, every corner         |
| Edges at 25 MHz, code 0           | 0              | 0 at tt, slow and fast (-20 and 105 C)                     | lowest_code, every corner       |
| Edges at 100 MHz, code 3 (own row) | 0             | 12, 11 and 13 at tt, slow and fast, missed (first pulse)   | supply_sweep, every corner      |
| Stage delay, code 31              | 400 ps or less | 352.1 ps (-20 C), 365.2 ps (105 C), met                    | full_code, slow                 |
| Stage delay, code 31 (stretch)    | 250 ps or less | 352.1 and 365.2 ps, missed (gates nothing)                 | full_code, slow                 |
| Stage delay, code 0               | 4 ns or more   | 3970.4 ps (-20 C), 3459.6 ps (105 C), missed               | lowest_code, fast               |
| Supply sensitivity, code 3        | 4 % or less    | 0.955 % (tt), 1.337 % (slow), 0.690 % (fast), met          | supply_sweep, every corner      |
| Temperature drift, code 3         | 4 % or less    | 1.838 % (tt), 3.063 % (slow), 3.196 % (fast), met          | temperature_sweep, every corner |
| Temperature drift (stretch)       | 2 % or less    | 1.838 % met at tt; 3.063 and 3.196 % missed (gates nothing) | temperature_sweep, every corner |
| Stage sigma, code 3               | 3 % or less    | 1.747 to 2.511 % over the ten seeds, met                   | mismatch, tt, ten seeds         |
| Supply noise, 7 MHz on VDD        | 2 % p-p        | 1.055 %, met (rising 0.938 %)                              | supply_noise, tt                |
| Power, 250 MHz, code 31           | 1.0 mW or less | 0.802 mW, met                                              | full_code, tt                   |
| Reference headroom                | 0 mV or more   | 2.07 mV, met                                               | reference_headroom, slow        |
| Reference start-up                | 1              | 1 at tt, slow and fast, met                                | reference_startup, every corner |
| Reference phase margin            | 45 deg or more | 67.2, 69.1 and 69.8 deg at tt, slow and fast, met          | reference_loop, every corner    |
| Model against transistors         | 5 % or less    | model not built                                            | model                           |
| DAC headroom (own row)            | 0 mV or more   | 5.0 mV (-20 C), 2.5 mV (105 C), met                        | dac_headroom, slow              |

Power is judged at tt alone and printed at every corner: 0.802 mW at tt, 0.651 and 0.661 mW at slow (-20 and 105 C) and 0.991 mW at fast at 250 MHz on code 31 (full_code); 0.92 mW is kept as the aim on the schematic, so that the drawn array's wiring leaves the row met. Supply noise, judged at tt, reads 1.214 % at slow and 1.111 % at fast (supply_noise, once, signoff sim). The row at code 3, 100 MHz counts every edge from the first clock edge: the first high pulse after the clock starts dies at TAP6 to TAP8, and no edge is lost once the bias has settled.

The sign-off run took 35.2 minutes of wall time and 226.3 core-minutes of CPU time on 8 cores (user plus system of all its children), and 43.8 minutes and 255.9 core-minutes in a second run of the same commit's netlist that gave the same figures, against about 520 core-minutes on the corner landing. The CPU time of identical runs moves by about 13 % on this machine, so the 240 core-minutes aimed at are met in one run and not in the other, and ci_time stays in signoff/pending.

## 4. Use

The following commands drive the project:

```
make run        # whole line at tt on code 3: the nine tap times and the stage delays
make test       # netlists, Tcl tests of the measurement code, signoff on each configuration
make review     # own review benches, once (results in doc/design_review.rst)
make crossings  # shortest bench of each block at the crossings of the ranges, once
make slope_codes       # code-3 drift for every slope code at every corner, once
make temperature_long  # five-point temperature sweep at tt, slow and fast, once
```

CI runs `bash .ci/run`, which installs what it uses, calls `make test`, prints signoff/pending, the wall and CPU time of each sign-off run, and its own run time.

## 5. Files

The sources are arranged as listed in the following table.

| Path                           | Contents                                                   |
|--------------------------------|------------------------------------------------------------|
| xschem/                        | leaf schematics: reference, DAC, delay cell, receiver, restorer |
| spice/delay_line.spice         | top level, hand-written                                    |
| scripts/device_sizes.tcl       | size table of every leg, master, cascode, switch and decoupling device |
| spice/cell_array.spice         | cell array, generated by scripts/generate_cell_array.tcl        |
| spice/stage_legs.spice         | one stage's legs for block testbenches, generated by scripts/generate_cell_array.tcl |
| xschem/current_dac.sch         | generated by scripts/draw_current_dac.tcl                  |
| benches/                       | ngspice decks, the Tcl post-processing of the line benches and the driver of the two sweeps (sweep.tcl, sweep_point.sp) |
| review/crossings.toml          | corners of the once-only crossing runs, on top of the sign-off configuration |
| review/slope_codes.toml        | the sign-off corners once for each slope code, for make slope_codes |
| tests/                         | tcltest tests of the measurement code and the sweep driver, planted faults |
| signoff/                       | sign-off configuration, locked limits, pending list        |
| doc/                           | error budget, design review, design notes                  |
