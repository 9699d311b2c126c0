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
- ldo_core is drawn as one common-centroid cell by layout/ldo_core.py (366 x 267 µm) and held on its extraction by signoff/ldo_core.toml. Every bench of the whole regulator simulates the extracted core, from Magic's netlist without its shorted dummies (make build/sim/ldo_core.spice). doc/layout.md describes the floor plan.
- The IP has no clocked logic. EN, CODE and TRIM are static pins that reach the VIN domain through level shifters, so no logic bench, Icarus reset test, OpenROAD flow or logic fault applies to it.

![ldo_core](doc/img/core_layout.png)

## Results

Each figure is the worst of its row over the five corners (tt, ss_cold, ss_hot, ff_cold and ff_hot, with VIN and temperature as in the limits files) and, for the rows with samples, over 30 fixed-seed mismatch samples a corner. The figures come from three runs of 2026-12-20 on the same commit of the circuits, written into tables by tools/results_table.py:

- `make test` in a clean clone, as .ci/run makes it: pytest, then `signoff run signoff/ldo_core.toml` in full, then `signoff run signoff/ldo.toml`, which was stopped after the function, burst, loop and servo benches to leave time for the rest. Those four benches' figures are read from the run's logs.
- `signoff sim signoff/ldo.toml staircase codestep psrr power enable level --schematic` at every corner of their rows.
- `signoff sim signoff/ldo.toml accuracy --schematic` at ss_cold and ff_cold only, 30 samples each, so the rows accuracy, accuracy_stretch and ratio_spread cover those two corners and not tt, ss_hot and ff_hot.

model_agreement comes from a fourth run, `signoff sim signoff/ldo.toml model --corner C -j 1` at each of the five corners on a later commit (dcdc090) whose circuits are the same. It compares the Verilog-A model with the schematic netlists, and the note Verilog-A model (section Results) gives its figures corner by corner.

The Netlist column is signoff's: layout is the extracted ldo_core (Magic, capacitance only), schematic the hand-written netlists with junction areas and the estimated wire loads of spice/ldo.spice. Rows that are missed or not measured stand in signoff/pending with their reasons. The planted circuit fault core_bit_swap was not rerun on these circuits.

The drawn core alone, `signoff run signoff/ldo_core.toml` (SIGNOFF PASS): DRC zero in the KLayout deck and in Magic's full rules, LVS matched, the planted layout fault core_bit1_gates caught by LVS.

| Row | Limit | Worst | Where | Netlist | Run | Status |
|---|---|---|---|---|---|---|
| accuracy_core | at most 3 % | 0.4812 % | ss_cold sample 19 | layout | clean-clone make test | met |

The whole regulator, rows of signoff/ldo.toml (schematic core):

| Row | Limit | Worst | Where | Netlist | Run | Status |
|---|---|---|---|---|---|---|
| function_tt | at most 3 % | 0.041 % | tt | schematic | see above | met |
| function | at most 3 % | 0.0828 % | ff_cold | schematic | see above | met |
| startup | at most 20 us | 18.9 us | ss_hot | schematic | see above | met |
| burst | at most 350 mV | 24.37 mV | ss_hot | schematic | see above | met |
| stability | at least 45 deg | 53.64 deg | ss_hot | schematic | see above | met |
| flat_loop | at most 1.5 | 1.02  | ff_cold | schematic | see above | met |
| crossover | at least 5 MHz (stretch) | 5.176 MHz | ss_hot | schematic | see above | met |
| servo_stability | at least 45 deg | 69.44 deg | ff_hot | schematic | see above | met |
| accuracy | at most 3 % | 0.6028 % | ff_cold sample 29 | schematic | see above | met |
| accuracy_stretch | at most 1.5 % (stretch) | 0.6028 % | ff_cold sample 29 | schematic | see above | met |
| code_change | at most 3 us | 1.445 us | ss_hot | schematic | see above | met |
| psrr | at least 26 dB | 37.13 dB | ff_hot vdd=4.5 | schematic | see above | met |
| power | at most 600 uA | 515.8 uA | tt | schematic | see above | met |
| model_agreement | at most 15 % | 8.173 % | ff_cold | schematic against the model | model bench, each corner | met |
| level | at most 100 ns | 8.795 ns | ss_cold vdd=5.5 | schematic | see above | met |
| startup_peak | at most 5 % | -0.0408 % | tt | schematic | see above | met |
| stability_noload | at least 45 deg | 45.47 deg | ff_hot | schematic | see above | met |
| ratio_spread | at most 0.001  (sigma/mean) | 0.0008168 | ss_cold, sigma/mean of 30 samples | schematic | see above | met |
| code_staircase | at most 25 mV | 2.82 mV | ff_hot | schematic | see above | met |
| vccd_loss | at most 0.1 V | 1.313e-07 V | ff_hot | schematic | see above | met |
| vin_first | at most 0.1 V | 0.006606 V | ss_cold | schematic | see above | met |
| disabled_current | at most 1 uA | 0.5366 uA | ff_hot | schematic | see above | met |
| disabled_output | at most 0.1 V | 1.623e-05 V | ff_cold | schematic | see above | met |
| reenable_overshoot | at most 5 % | -0.01423 % | ff_cold | schematic | see above | met |

## Run time

Wall time of each run, from the time stamps of the run folders of the three runs above, on 8 cores with one ngspice thread a run. The sign-off runs up to eight of them at once, and for much of the clean-clone run the machine also carried a crossed-corner run and a layout check, so these times are upper bounds. The first-cut times are the README's figures of the run before this one.

| Bench | Runs | Median wall time of a run (s) | First cut (s) |
|---|---|---|---|
| accuracy | 60 | 121 | about 35 |
| burst | 5 | 351 |  |
| codestep | 5 | 93 |  |
| core | 150 | 85 | about 110 (DC sweep, extracted) |
| enable | 5 | 115 |  |
| function | 5 | 255 | about 70 |
| level | 6 | 8 |  |
| loop | 5 | 909 | about 300 |
| power | 1 | 37 |  |
| psrr | 5 | 70 |  |
| servo | 5 | 232 |  |
| staircase | 5 | 361 |  |
| model | 5 | 121 |  |

In the clean-clone run, the 150 runs of accuracy_core took 27 minutes of wall time on the shared machine. The whole .ci/run was not timed to its end on these circuits, because its regulator part was stopped. Counted from the CPU time of the runs above, ldo.toml needs about 40 minutes on 8 free cores and the drawn core about 10, so CI stands near 50 minutes, above the aim of 30 and the ceiling of 45. The model bench adds about 10 minutes of CPU, about 2 minutes a corner on one thread (111 to 125 s of wall time in the model runs above, most of it in its transistor burst and code step). The accuracy bench (65 µs of transient a sample, 150 samples) and the loop bench (18 operating points of about 1,300 Newton iterations each) dominate, and the extracted core would double both, which is why the regulator's benches keep the schematic core for now.


## Use

The project needs ngspice, the SKY130 kit under `$PDK_ROOT`, Python 3 with numpy, scipy and pytest (`pip install -r requirements.txt`), and `signoff`, the sign-off command installed on the project's machines. Only a run whose last line reads SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything that failed is on the list of open items in `signoff/pending`.

The main job simulates the whole circuit at the typical corner, bench by bench, and prints every figure:

    make typical

The tests are the known-answer cases of the measurement package, then the whole sign-off over every corner and mismatch sample (about half an hour on 8 cores):

    make test

The drawn core is built with `make gds` (build/gds/ldo_core.gds and doc/img/core_layout.png), which needs $PYTHON_EXE with the klayout module, and is judged by `signoff run signoff/ldo_core.toml`.

A single bench at a single corner runs with `signoff sim signoff/ldo.toml BENCH --corner tt`.

The model bench needs OpenVAF and the compiled model. `make model` compiles model/ldo.va into build/model/ldo.osdi, and `make test` does so before the sign-off. The bench fails when the compiled model is missing or older than its source.

    make model
    signoff sim signoff/ldo.toml model --corner tt

The model alone runs the 32 x 32 code-transition settling map and 1,000 write bursts of random length, gap and code, at tt and ss_hot, outside CI. Each target fits the model at each corner from the model bench's block benches and runs its record on that card. It takes 3 to 4 minutes with two runs at a time, prints its tables, and writes its pictures into doc/img, for which it needs matplotlib. The map also runs the transistors' codestep bench and prints it beside the map. The note Verilog-A model (sections Code-transition map and Write-burst patterns) holds the recorded figures.

    make map
    make bursts

The shortest bench of every block also runs outside CI at crossings of process, supply, temperature and passives that the locked corners leave out (sf, fs, and ss or ff against the other supply end or the other passives). It takes about 80 minutes with two ngspice runs at a time, and rewrites doc/corners.md:

    make corners

## Files

| Path | Contents |
|---|---|
| spice/ | one subcircuit a file, and the top netlist ldo.spice with estimated wire loads |
| benches/ | plain ngspice decks, one a bench |
| ldomeas/ | the measurements ngspice cannot make: raw-file reader, Tian loop gain and margins, undershoot, settling, the model bench's fits, and the settling of code walks and burst patterns |
| model/ | the Verilog-A model of the regulator, compiled by `make model`, and the configuration of its records (records.toml, run by make map and make bursts) |
| signoff/ | the sign-off configuration, the locked rows and the open items |
| layout/ | the klayout.db script that draws ldo_core (`make gds`), and the script of its picture |
| corners/ | the configuration of the crossed corners, run by make corners |
| tests/ | pytest cases, their inputs in tests/cases/ and the planted faults in tests/faults/ |
| tools/ | the datasheet curves (plots.py, needs matplotlib), the results tables, the DR4 loop variants, the model bench (model_bench.py) and the model's records (model_records.py) |
| doc/ | datasheet, design review, failure notes, the ldo_core layout, the Verilog-A model, crossed-corner results |
