# falloff-ldo

falloff-ldo is a capless, code-programmable LDO on SKY130 that supplies the program and erase drivers of an embedded non-volatile memory. It runs from VIN = 4.5 to 5.5 V, and a 5-bit code sets VOUT from 2.0 V to 3.55 V in 50 mV steps, with 0.5 to 2.5 mA of load on 100 pF of on-chip MIM capacitance.

The output is not divided down to the reference. The error amplifier holds the lower node of R1 (FB) at V_REF, and a code-set current is pulled through R1:

    V_OUT = V_REF + I_R1 · R1,   I_R1 = (16 + code) · I_R0 / 10,   I_R0 = V_REF / R_tap

The feedback path from VOUT to FB is R1 (with C_ff across it) over a cascoded current sink, so the feedback factor is close to one on every code and the crossover and phase margin do not move with the code. R1 and R_tap are counts of one resistor unit, so resistor spread and temperature cancel in V_OUT. This is the V_Y regulator of "Analog Circuit Design for Non-Volatile Memories" (Zurla, 2017), section 3.1.1, with a capless output and a faster loop.

## Block diagram

```
 VREF ─┬───────────────────────────────────────────────┐
       │                                               │ (inverting input)
  ┌────▼─────────┐ VTOP  ┌──────────────────┐  FB  ┌───▼────┐ EAOUT ┌────────────┐ PGATE ┌──────────┐
  │ ldo_servo    ├──────►│ ldo_core         ├─────►│ ldo_ea ├──────►│ ldo_buffer ├──────►│ ldo_pass ├──┬─► VOUT
  │ Miller op amp│◄──────┤ M0, DAC, mirror, │      └─▲───▲──┘       └────────────┘       └──────────┘  │
  │ NMOS follower│ VTAP  │ string, taps, R1 │        │   └─ Cc from VOUT into the EA cascode node       │
  │              ├──────►│                  │◄─ VFB ─┴─ R1 and C_ff top, tied to VOUT ─────────────────┤
  └──────────────┘ PBIAS └──────────────────┘                                    ldo_cout 100 pF ──────┘
  ldo_bias: start-up, bias currents        ldo_ls x10, ldo_enable: EN, CODE, TRIM from VCCD logic to VIN
```

| Pin | Direction | Level | Function |
|---|---|---|---|
| VIN | supply | 4.5 to 5.5 V | input of the regulator and of every analog block |
| VCCD | supply | 1.62 to 1.98 V | logic supply of the level-shifter inputs |
| VSS | ground | 0 V | substrate and return |
| VREF | input | 1.2 V | reference from the host's bandgap, drives only gates |
| EN | input | VCCD logic | high turns the regulator on; low, or VCCD absent, leaves no current from VIN and pulls VOUT to VSS |
| CODE[4:0] | input | VCCD logic | output setting, 2.0 V + 50 mV × code |
| TRIM[3:0] | input | VCCD logic | R_tap tap, 1.25 kΩ a step, 1000 at mid-code |
| VOUT | output | 2.0 to 3.55 V | 0.5 to 2.5 mA, 100 pF inside |

## Design notes

- Every DAC unit, M0 unit and bias copy is the same 1 µA stack of four PMOS of 2 µm by 20 µm. Current mismatch at a fixed current falls as 1/L, and the width is the one that keeps the PBIAS time constant (start-up) and the cascode headroom at 4.5 V.
- A code change moves only the steering pairs. Units steered away from the mirror run into a dump diode near the mirror input, and the level-shifter outputs open a pair before they close it, so VOUT walks the program staircase from one target to the next without a dip.
- The error amplifier's tail takes a copy of the pass current, capped near 20 µA, over a fixed 12 µA. The regulation crossover then falls at no load, where the inner Cc loop is slow, and rises with the load.
- ldo_core is drawn as one common-centroid cell by layout/ldo_core.py (366 x 267 µm) and held on its extraction by signoff/ldo_core.toml. The benches of the whole regulator still simulate the schematic core (signoff/pending). doc/layout.md describes the floor plan.

![ldo_core](doc/img/core_layout.png)

## Results

Each figure is the worst of its row over the five corners (tt, ss_cold, ss_hot, ff_cold and ff_hot, with VIN and temperature as in the limits files) and, for the rows with samples, over 30 fixed-seed mismatch samples a corner. The figures come from three runs of 2026-12-20 on the same commit of the circuits, written into tables by tools/results_table.py:

- `make test` in a clean clone, as .ci/run makes it: pytest, then `signoff run signoff/ldo_core.toml` in full, then `signoff run signoff/ldo.toml`, which was stopped after the function, burst, loop and servo benches to leave time for the rest. Those four benches' figures are read from the run's logs.
- `signoff sim signoff/ldo.toml staircase codestep psrr power enable level --schematic` at every corner of their rows.
- `signoff sim signoff/ldo.toml accuracy --schematic` at ss_cold and ff_cold only, 30 samples each, so the rows accuracy, accuracy_stretch and ratio_spread cover those two corners and not tt, ss_hot and ff_hot.

The Netlist column is signoff's: layout is the extracted ldo_core (Magic, capacitance only), schematic the hand-written netlists with junction areas and the estimated wire loads of spice/ldo.spice. Rows that are missed or not measured stand in signoff/pending with their reasons. The planted circuit fault core_bit_swap was not rerun on these circuits.

The drawn core alone, `signoff run signoff/ldo_core.toml` ({CORE_VERDICT}): DRC zero in the KLayout deck and in Magic's full rules, LVS matched, the planted layout fault core_bit1_gates caught by LVS.

{CORE_TABLE}

The whole regulator, rows of signoff/ldo.toml (schematic core):

{LDO_TABLE}

## Run time

{TIMES}

## Use

The project needs ngspice, the SKY130 kit under `$PDK_ROOT`, Python 3 with numpy, scipy and pytest (`pip install -r requirements.txt`), and `signoff`, the sign-off command installed on the project's machines. Only a run whose last line reads SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything that failed is on the list of open items in `signoff/pending`.

The main job simulates the whole circuit at the typical corner, bench by bench, and prints every figure:

    make typical

The tests are the known-answer cases of the measurement package, then the whole sign-off over every corner and mismatch sample (about half an hour on 8 cores):

    make test

The drawn core is built with `make gds` (build/gds/ldo_core.gds and doc/img/core_layout.png), which needs $PYTHON_EXE with the klayout module, and is judged by `signoff run signoff/ldo_core.toml`.

A single bench at a single corner runs with `signoff sim signoff/ldo.toml BENCH --corner tt`.

The shortest bench of every block also runs outside CI at crossings of process, supply, temperature and passives that the locked corners leave out (sf, fs, and ss or ff against the other supply end or the other passives). It takes about 80 minutes with two ngspice runs at a time, and rewrites doc/corners.md:

    make corners

## Files

| Path | Contents |
|---|---|
| spice/ | one subcircuit a file, and the top netlist ldo.spice with estimated wire loads |
| benches/ | plain ngspice decks, one a bench |
| ldomeas/ | the measurements ngspice cannot make: raw-file reader, Tian loop gain and margins, undershoot, settling |
| signoff/ | the sign-off configuration, the locked rows and the open items |
| layout/ | the klayout.db script that draws ldo_core (`make gds`), and the script of its picture |
| corners/ | the configuration of the crossed corners, run by make corners |
| tests/ | pytest cases, their inputs in tests/cases/ and the planted faults in tests/faults/ |
| tools/ | the datasheet curves (plots.py, needs matplotlib), the results tables and the DR4 loop variants |
| doc/ | datasheet, design review, failure notes, the ldo_core layout, crossed-corner results |
