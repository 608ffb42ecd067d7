# 8-bit current-output DAC with power-up gain trim (IHP SG13G2)

This IP is an 8-bit current-output DAC for a general-purpose microcontroller, built with the sg13_lv devices of the IHP SG13G2 PDK. It sources code × 0.5 uA (0.5 uA to 127.5 uA) into a load held between 0.45 V and 0.70 V, from a 1.08 V to 1.32 V supply, between -40 C and 105 C. After every reset it trims its own full-scale gain against a 127.5 uA reference.

A binary-weighted NMOS array sinks code × 125 nA from the input node VIN of a PMOS mirror, which copies it 1:4 to the output through a regulated cascode. The mirror's gate line PG is driven by a non-linear current conveyor (CCII). It is idle while VIN rests inside a window 160 mV to 260 mV below VDDA and pumps PG only when a large step drives VIN out of that window. The OTA of the regulated cascode holds the output device's drain X at VIN, so the copy stays exact wherever VIN rests inside the window.

```
 VDDA ──┬──────────────┬───────────────┬──────────────┐
        M20 (1)        M21 (3.752)     trim_dac       ota replica bias
        │  PG ─────────┴───────────────┘ (5 bits + half-step finger)
  VIN ──┤                   X ──┬── ota(+VIN, -X) ──► cascode gates
   │    └── ccii: X = VIN, Z = PG, gain set by BETA[1:0]
   │                            ├── M23o ──► OUT  (1 kOhm ∥ 2 pF to 0.55 V)
 array: 255 × 125 nA units      └── M23s ──► SUM ◄── IREF (127.5 uA, trim only)
 in binary groups, steered                    │
 to VIN or DUMP                 comparator: SUM vs VCM, StrongARM ──► CMP
   ▲ NB, NC buffered ◄── bias ◄── IBIAS (1 uA)
 dac_ctrl (SystemVerilog): code register, BETA from the code, trim SAR, comparator phases
```

## Results

RESULTS_TABLE

## Ports

| Port | Direction | Description |
|---|---|---|
| VDDA, VSSA | supply | analog, 1.08 V to 1.32 V |
| VDDD, VSSD | supply | logic, same range |
| IBIAS | in | 1 uA sunk by the IP from the bench |
| IREF | in | 127.5 uA trim reference, sunk by the bench from SUM while READY is low; the IP opens its switch once trimmed |
| OUT | out | code × 0.5 uA, 0.45 V to 0.70 V; off at code 0 |
| CLK | in | 10 MHz |
| RST_N | in | while low, the IP holds the trim set-up; the search starts on its release |
| CODE[7:0] | in | sampled on the rising CLK edge |
| READY | out | high once the trim has ended |
| TRIM[4:0] | out | the trim code, for test |

## Operation

In normal operation the code register drives the array once per clock, and the CCII gain follows the code's leading one: a quarter for codes 64 to 255, one for codes 8 to 63 and eight for codes 1 to 7 (the two higher settings through a boost path limited to 0.5 uA). While RST_N is low the IP holds the trim set-up: code 255, the output on M23s into SUM, IREF connected, SUM in reset and trim code 15. After the release of RST_N the set-up stays held for 32 cycles, so that a short reset still leaves the bias and a core woken from code 0 settled. The logic then sets the trim code MSB first, four cycles a bit (apply, settle with SUM in reset, integrate, strobe). The half-step finger is off during the comparisons and on otherwise, so the search rounds to the nearest code. The search takes 22 cycles, its start cycle included, and its last cycle applies the result, steers the output to OUT, opens IREF and raises READY, 53 cycles after the release.

The trim fingers stay on PG, and only their drains are steered between X and the array's DUMP node, so a trim step does not disturb PG.

## Getting started

The project needs the IHP SG13G2 PDK under `PDK_ROOT` (default `/opt/pdk`), ngspice 45 with d_cosim and Icarus support, xschem, Icarus Verilog and Python 3 with pip. It also needs `signoff`, the project's sign-off tool, which runs the benches at every corner and holds each figure to the specification. Only a run whose last line is `SIGNOFF PASS` is signed off.

The co-simulation of the logic opens its compiled file through a path that ngspice lowercases, so the checkout path must have no capital letters.

Two commands do all the set-up on a fresh machine:

```
make function    # main job: the whole circuit at the typical corner, with its plot in doc/function_tt.png
make test        # the tests: measurement code and the Icarus test of the trim logic
```

`make signoff` runs the whole sign-off, and `.ci/run` is what CI runs.

## Layout of the repository

| Folder | Contents |
|---|---|
| xschem | leaf cells as xschem schematics, and the scripts that typed out most of them |
| spice | the hand-written levels above: core, dac_analog, dac_logic, dac_top |
| rtl | dac_ctrl, the trim and code logic |
| benches | ngspice decks and their measurement scripts |
| tools | measurement code shared by the benches, and the plot of the main job |
| signoff | the sign-off configuration, the locked limits and the list of what is pending |
| tests | tests of the measurement code (pytest) and of the logic (Icarus) |
| doc | the design review, design notes and plots |

Most schematics were typed out by a short script beside them (`xschem/CELL_sch.py`), which lists each device with its reason. The mirror schematic is hand-written.

## CPU time

CPU_TABLE

## Notes on the specification

- Every row is judged on the schematic, with estimated wire loads, because the core is not drawn yet.
- The specification asks for two of the kit's rules (LU.b and the wide-metal spacing) to be measured by a script of our own as well. No such script is written: there is no layout yet, and once there is, the kit's own deck run by signoff's drc check measures both. This is listed in signoff/pending.
- The supply-current row counts both supply pins (VDDA and VDDD), less the output current.
