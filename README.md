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

After power-up, CLK must be held low until the bias has settled, because a clock that starts sooner loses edges. No run of this project measures that wait, since every line bench starts from the DC operating point and reference_startup reads the reference alone.

## 3. Results

The figures below come from the sign-off run of `.ci/run` (`signoff run signoff/delay_line.toml`) on the schematic netlist: leaf schematics netlisted by xschem, SPICE above them, estimated wire loads. No layout exists yet, so no figure is extracted. Rows that are not met stand in signoff/pending with their reasons.

The delay figures hold with the clock running. Each line bench starts from the DC operating point with the clock low and reads its delays from the 15th rising clock edge at code 3, the 35th at code 31 and the 11th after the clock's stops at code 0 (doc/design_notes.rst, section 4.13). The first edges after the clock starts from rest are longer on the rising edge and shorter on the falling edge, and at code 0, fast, the first falling edge is shorter than 4 ns, so the code-0 row holds for a running clock only. No bench reads the delays of those first edges. Edges are counted from the first clock edge in every row.

Every row of the specification is listed in the following table.

| Row                               | Limit          | Result                                                     | Bench, corner                   |
|-----------------------------------|----------------|------------------------------------------------------------|---------------------------------|
| Edges at 250 MHz, code 31, tt     | 0              | 0                                                          | full_code, tt                   |
| Edges at 250 MHz, code 31         | 0              | 0 at tt, slow (-20 and 105 C) and fast                     | full_code, every corner         |
| Edges at 25 MHz, code 0           | 0              | 0 at tt, slow and fast (-20 and 105 C)                     | lowest_code, every corner       |
| Edges at 100 MHz, code 3 (own row) | 0             | 0 at tt, slow and fast, each at three supplies, met        | supply_sweep, every corner      |
| Stage delay, code 31              | 400 ps or less | 375.5 ps (-20 C), 380.8 ps (105 C), met                    | full_code, slow                 |
| Stage delay, code 31 (stretch)    | 250 ps or less | 375.5 and 380.8 ps, missed (gates nothing)                 | full_code, slow                 |
| Stage delay, code 0               | 4 ns or more   | 4453.1 ps (-20 C), 4051.1 ps (105 C), met                  | lowest_code, fast               |
| Supply sensitivity, code 3        | 4 % or less    | 0.919 % (tt), 0.637 % (slow), 0.669 % (fast), met          | supply_sweep, every corner      |
| Temperature drift, code 3         | 4 % or less    | 1.940 % (tt), 2.897 % (slow), 3.676 % (fast), met          | temperature_sweep, every corner |
| Temperature drift (stretch)       | 2 % or less    | 1.940 % met at tt; 2.897 and 3.676 % missed (gates nothing) | temperature_sweep, every corner |
| Stage sigma, code 3               | 3 % or less    | 1.351 to 2.208 % over the ten seeds, met                   | mismatch, tt, ten seeds         |
| Supply noise, 7 MHz on VDD        | 2 % p-p        | 0.929 %, met (rising 0.900 %)                              | supply_noise, tt                |
| Power, 250 MHz, code 31           | 1.0 mW or less | 0.893 mW, met                                              | full_code, tt                   |
| Reference headroom                | 0 mV or more   | 2.07 mV, met                                               | reference_headroom, slow        |
| Reference start-up                | 1              | 1 at tt, slow and fast, met                                | reference_startup, every corner |
| Reference phase margin            | 45 deg or more | 67.2, 69.1 and 69.8 deg at tt, slow and fast, met          | reference_loop, every corner    |
| Model against transistors         | 5 % or less    | model not built                                            | model                           |
| DAC headroom (own row)            | 0 mV or more   | 5.0 mV (-20 C), 2.5 mV (105 C), met                        | dac_headroom, slow              |
| Unit currents (own row)           | 10 % or less   | 31.1 % (tt), 19.5 % (slow), 37.7 % (fast), missed          | unit_currents, every corner     |
| Driven nodes, code 31 (own row)   | 200 mV or less | 355.7 mV (tt), 386.1 mV (slow), 279.7 mV (fast), missed     | full_code, every corner         |
| Driven nodes, code 0 (own row)    | 200 mV or less | 261.7 mV (tt), 308.8 mV (slow), 165.9 mV (fast), missed     | lowest_code, every corner       |

Power is judged at tt alone and printed at every corner: 0.893 mW at tt, 0.724 and 0.730 mW at slow (-20 and 105 C) and 1.097 mW at fast at 250 MHz on code 31 (full_code); 0.92 mW is kept as the aim on the schematic, so that the drawn array's wiring leaves the row met, and the levelled cell leaves about 0.03 mW of it. Supply noise, judged at tt, read 1.214 % at slow and 1.111 % at fast on the netlist before the falling half was levelled (supply_noise, once, signoff sim), and was not run again at those corners.

The falling half of each cell now turns on and flips as fast as the rising half at code 31, slow (45.7 and 36.9 ps against 46.2 and 45.8 ps at -20 and 105 C, full_code), and its larger K sets both ends of the range: code 31 at slow is the falling edge at 380.8 ps and code 0 at fast the falling edge at 4051.1 ps, both at 105 C. The rising and falling stage delays are printed apart by every line bench, and are listed in the following table (sign-off run; code 3 at the corner's own supply from supply_sweep).

| Code | tt, rise / fall (ps) | slow, rise / fall (ps)          | fast, rise / fall (ps)            |
|------|----------------------|---------------------------------|-----------------------------------|
| 0    | 4778.5 / 5173.2      | 5172.4 / 6006.4                 | 4149.4 / 4083.4                   |
| 3    | 1700.1 / 1844.5      | 1805.6 / 2065.5                 | 1590.3 / 1606.7                   |
| 31   | 277.2 / 327.8        | 313.0 / 372.7 (-20 C), 328.4 / 378.6 (105 C) | 254.1 / 294.4        |

The leg currents are not yet n + 1 units of code 0: the short masters of codes 8 to 31 sit at a lower Vds than their legs, so the sink side carries up to 37.7 % too much at code 8 (unit_currents), and the delay step from code 7 to code 8 is the DAC's. The driven nodes XA and YB still float up to 386 mV beyond their rails. Both stand in signoff/pending with their records.

The sign-off run took 69.5 minutes of wall time and 469.2 core-minutes of CPU time on 8 cores (user plus system of all its children). The same benches took 226.3 to 255.9 core-minutes in earlier runs of the previous netlist. On this machine full_code at slow took 43.6 core-minutes on the previous netlist, with other runs beside it, and 32.0 on the levelled one alone, so the rise follows the machine and its load rather than the cell (doc/design_notes.rst, section 5.7), and ci_time stays in signoff/pending.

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
