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

- Every DAC unit, M0 unit and bias copy is the same 1 µA stack of four PMOS of 2.3 µm by 20 µm. Current mismatch at a fixed current falls as 1/L, and the width is the one that keeps the PBIAS time constant (start-up) and the headroom of the reference branch at ss, low R, 125 °C and 4.5 V. I_R0 is forced into the selected tap through a switch tree of its own, while a second tree senses the tap for the servo, so the follower sits near V_REF at every trim.
- A code change moves only the steering pairs. Units steered away from the mirror run into a dump diode near the mirror input, and the level-shifter outputs open a pair before they close it, so VOUT walks the program staircase from one target to the next without a dip.
- The error amplifier's tail takes a copy of the pass current from one finger of the pass device, capped near 20 µA, over a fixed 12 µA. The regulation crossover then falls at no load, where the inner Cc loop is slow, and rises with the load. A 100 µA minimum load inside ldo_ea keeps the pass device's gm up at no load.
- ldo_core is drawn as one common-centroid cell by layout/ldo_core.py (477 x 304 µm, 562 devices without its dummies) and held on its extraction by signoff/ldo_core.toml. Every bench of the whole regulator simulates the extracted core, from Magic's netlist without its shorted dummies (make build/sim/ldo_core.spice). doc/layout.md describes the floor plan.
- The IP has no clocked logic. EN, CODE and TRIM are static pins that reach the VIN domain through level shifters, so no logic bench, Icarus reset test, OpenROAD flow or logic fault applies to it.

![ldo_core](doc/img/core_layout.png)

## Results

Each figure is the worst of its row over the five corners (tt, ss_cold, ss_hot, ff_cold and ff_hot, with VIN and temperature as in the limits files) and, for the rows with samples, over 30 fixed-seed mismatch samples a corner. Every figure comes from one run, .ci/run on a clean clone of commit 2552b98 with ../shared beside it and an empty HOME, started 2026-12-21 09:56 UTC: pytest (344 cases passed), `signoff run signoff/ldo_core.toml` (SIGNOFF PASS), then `signoff run signoff/ldo.toml` (SIGNOFF OPEN, exit 0, ratio_spread the only row open). tools/results_table.py wrote the tables from the run's values.csv, and took the extracted cells from its cells.spice.

signoff labels a row "schematic" while any block of its netlist is a schematic. In both configurations ldo_core is simulated from its extraction (Magic, capacitance only) without the shorted dummies, as the run's cells.spice shows, and in ldo.toml every other block from its schematic, with the estimated wire loads of spice/ldo.spice between blocks. model_agreement compares the Verilog-A model, fitted at each corner, with these netlists. Rows that are missed stand in signoff/pending with their reasons.

The drawn core alone, `signoff run signoff/ldo_core.toml`: DRC zero in the KLayout deck and in Magic's full rules, LVS matched, the planted layout fault core_bit1_gates caught by LVS. signoff notes that the antenna rules are not run and the density rules run only on cells marked for them (doc/layout.md).

| Row | Limit | Worst | Where | Netlist | Run | Status |
|---|---|---|---|---|---|---|
| accuracy_core | at most 3 % | 0.206 % | ss_cold sample 16 | layout (ldo_core extracted) | clean-clone CI, 2026-12-21 09:56 UTC | met |

The whole regulator, `signoff run signoff/ldo.toml`. All three planted faults were caught: core_bit_swap fails function_tt, and buffer_source_tenth (the buffer's source drawn at a tenth of its width) fails buffer_slew and pgate_pole.

| Row | Limit | Worst | Where | Netlist | Run | Status |
|---|---|---|---|---|---|---|
| function_tt | at most 3 % | 0.128 % | tt | schematic (ldo_core extracted) | clean-clone CI, 2026-12-21 09:56 UTC | met |
| function | at most 3 % | 0.1746 % | ss_cold | schematic (ldo_core extracted) | clean-clone CI, 2026-12-21 09:56 UTC | met |
| startup | at most 20 us | 13.67 us | ss_hot | schematic (ldo_core extracted) | clean-clone CI, 2026-12-21 09:56 UTC | met |
| burst | at most 350 mV | 26.1 mV | ss_hot | schematic (ldo_core extracted) | clean-clone CI, 2026-12-21 09:56 UTC | met |
| stability | at least 45 deg | 51.24 deg | ss_cold | schematic (ldo_core extracted) | clean-clone CI, 2026-12-21 09:56 UTC | met |
| flat_loop | at most 1.5 | 1.06  | ss_hot | schematic (ldo_core extracted) | clean-clone CI, 2026-12-21 09:56 UTC | met |
| crossover | at least 5 MHz (stretch) | 5.029 MHz | ss_hot | schematic (ldo_core extracted) | clean-clone CI, 2026-12-21 09:56 UTC | met |
| servo_stability | at least 45 deg | 66.16 deg | ff_hot | schematic (ldo_core extracted) | clean-clone CI, 2026-12-21 09:56 UTC | met |
| accuracy | at most 3 % | 0.7834 % | ff_cold sample 8 | schematic (ldo_core extracted) | clean-clone CI, 2026-12-21 09:56 UTC | met |
| accuracy_stretch | at most 1.5 % (stretch) | 0.7834 % | ff_cold sample 8 | schematic (ldo_core extracted) | clean-clone CI, 2026-12-21 09:56 UTC | met |
| code_change | at most 3 us | 1.464 us | ss_hot | schematic (ldo_core extracted) | clean-clone CI, 2026-12-21 09:56 UTC | met |
| psrr | at least 26 dB | 36.94 dB | ss_hot vdd=4.5 | schematic (ldo_core extracted) | clean-clone CI, 2026-12-21 09:56 UTC | met |
| power | at most 600 uA | 456.4 uA | tt | schematic (ldo_core extracted) | clean-clone CI, 2026-12-21 09:56 UTC | met |
| model_agreement | at most 15 % | 11.38 % | tt | schematic (ldo_core extracted) | clean-clone CI, 2026-12-21 09:56 UTC | met |
| level | at most 100 ns | 5.58 ns | ss_cold vdd=5.5 | schematic (ldo_core extracted) | clean-clone CI, 2026-12-21 09:56 UTC | met |
| startup_peak | at most 5 % | 1.433 % | ff_hot | schematic (ldo_core extracted) | clean-clone CI, 2026-12-21 09:56 UTC | met |
| detector_margin | at least 1.7 | 2.412  | ss_hot | schematic (ldo_core extracted) | clean-clone CI, 2026-12-21 09:56 UTC | met |
| stability_noload | at least 45 deg | 46.57 deg | ff_hot | schematic (ldo_core extracted) | clean-clone CI, 2026-12-21 09:56 UTC | met |
| ratio_spread | at most 0.001  (sigma/mean) | 0.001075  | ss_cold, sigma/mean of 30 samples | schematic (ldo_core extracted) | clean-clone CI, 2026-12-21 09:56 UTC | missed |
| code_staircase | at most 25 mV | 6.045 mV | ff_hot | schematic (ldo_core extracted) | clean-clone CI, 2026-12-21 09:56 UTC | met |
| vccd_loss | at most 0.1 V | 1.313e-07 V | ff_hot | schematic (ldo_core extracted) | clean-clone CI, 2026-12-21 09:56 UTC | met |
| vin_first | at most 0.1 V | 0.00661 V | ss_cold | schematic (ldo_core extracted) | clean-clone CI, 2026-12-21 09:56 UTC | met |
| disabled_current | at most 1 uA | 0.7303 uA | ff_hot | schematic (ldo_core extracted) | clean-clone CI, 2026-12-21 09:56 UTC | met |
| disabled_output | at most 0.1 V | 1.747e-05 V | ff_cold | schematic (ldo_core extracted) | clean-clone CI, 2026-12-21 09:56 UTC | met |
| reenable_overshoot | at most 5 % | 1.342 % | ff_hot | schematic (ldo_core extracted) | clean-clone CI, 2026-12-21 09:56 UTC | met |
| buffer_slew | at least 55 uA | 69.34 uA | ff_cold | schematic (ldo_core extracted) | clean-clone CI, 2026-12-21 09:56 UTC | met |
| pgate_pole | at least 100 MHz | 204 MHz | ss_hot | schematic (ldo_core extracted) | clean-clone CI, 2026-12-21 09:56 UTC | met |

signoff noted that the operating point came only from ngspice's transient fallback (40 µs from power-up) in 14 runs of this run: the loop bench at tt, ss_hot and ff_hot, the psrr bench at ss_hot and ff_hot, and 9 of the 150 accuracy samples (ss_cold 10, ss_hot 5, 12, 13, 17, 19, 20 and 27, ff_hot 29). Their figures stand as printed; the operating point still needs gmin stepping everywhere, and doc/failures.md (Operating point) records three attempts that did not mend it.

Rows met with little margin: stability_noload reads 46.57° at ff_hot against 45, the stretch crossover 5.03 MHz at ss_hot against 5, and ratio_spread is missed at 0.1075% at ss_cold. During start-up VOUT can overshoot, by up to 1.43% from EN at code 11111 at the hot corners (startup_peak and reenable_overshoot at ff_hot) and also from a VIN ramp at either code (datasheet, Operation), and then dip before it settles. The crossed corners, run outside CI by make corners, are in doc/corners.md, the records of the Verilog-A model alone (the code-transition map and 1,000 write bursts) in doc/model.md, and the time of each bench in doc/run_time.md.

## Known issues

Two rules of the kit are not held by `signoff run signoff/ldo_core.toml`. The kit's KLayout deck that it applies has no rule for npc around a poly contact outside the core area and none for hvi around the diffusion and tap that hvi marks, and Magic's full rules report neither. A rule check run outside sign-off named them:

| Name | Rule | State |
|---|---|---|
| ldo_core:drc:ldo_core/licon.15 | npc encloses every poly licon by at least 0.1 µm | met by the drawing of commit 8a6a758, checked by hand only |
| ldo_core:drc:ldo_core/diff/tap.22 | hvi encloses the diff and tap it marks by at least 0.18 µm | met by the drawing of commit 8a6a758, checked by hand only |

The hand check is a KLayout region query on the drawn layout, build/gds/ldo_core.gds of that commit (2026-12-24), not committed: each of the 1,175 poly licons has at least 0.165 µm of npc around it, each of the 731 diff and tap shapes at least 0.935 µm of hvi, and no diff or tap lies outside hvi. CI runs no such query, so a later drawing could break either rule without a failing check (doc/layout.md, Checks and results).

## Use

The project needs ngspice, OpenVAF, the SKY130 kit under `$PDK_ROOT`, Python 3 with numpy, scipy and pytest (`pip install -r requirements.txt`), and `signoff`, the sign-off command installed on the project's machines. Only a run whose last line reads SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything that failed is on the list of open items in `signoff/pending`.

The main job simulates the whole circuit at the typical corner, bench by bench, and prints every figure:

    make typical

The tests are the known-answer cases of the measurement package, then the whole sign-off over every corner and mismatch sample (doc/run_time.md gives the time of each part):

    make test

The drawn core is built with `make gds` (build/gds/ldo_core.gds and doc/img/core_layout.png), which needs $PYTHON_EXE with the klayout module, and is judged by `signoff run signoff/ldo_core.toml`.

A single bench at a single corner runs with `signoff sim signoff/ldo.toml BENCH --corner tt`.

The model bench needs OpenVAF and the compiled model. `make model` compiles model/ldo.va into build/model/ldo.osdi, and `make test` does so before the sign-off. The bench fails when the compiled model is missing or older than its source.

    make model
    signoff sim signoff/ldo.toml model --corner tt

The model alone runs the 32 x 32 code-transition settling map and 1,000 write bursts of random length, gap and code, at tt and ss_hot, outside CI. Each target fits the model at each corner from the model bench's block benches and runs its record on that card. With two runs at a time the map took about 2 minutes a corner, beside the transistors' code step, and the bursts about 5 minutes a corner (2026-12-21). Each prints its tables, and writes its pictures into doc/img, for which it needs matplotlib. The map also runs the transistors' codestep bench and prints it beside the map. The note Verilog-A model (sections Code-transition map and Write-burst patterns) holds the recorded figures.

    make map
    make bursts

The shortest bench of every block also runs outside CI at crossings of process, supply, temperature and passives that the locked corners leave out (sf, fs, and ss or ff against the other supply end or the other passives). Its spec check took 70 minutes with three ngspice runs at a time (CORNERS_JOBS=3, 2026-12-21), and it rewrites doc/corners.md:

    make corners

The drawn core's wires, the fitted model cards and the loop's sensitivity to its compensation each have a target outside CI. `make core-rc` runs the core bench at tt on Magic's extraction with resistance against the one with capacitance only and prints the V_OUT shift at every code (doc/layout.md). `make cards` runs the model bench at the five corners and writes model/cards and the model's defaults (doc/model.md). `make dr4` reruns the loop bench at tt with C_ff doubled and with Cc halved (design review, case DR4).

    make core-rc
    make cards
    make dr4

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
| tools/ | the datasheet curves (plots.py, needs matplotlib), the results and crossed-corner tables, the bench times, the DR4 loop variants, the core's wire check (core_rc.py), the model bench (model_bench.py), its cards (model_cards.py) and the model's records (model_records.py) |
| doc/ | datasheet, design review, failure notes, the ldo_core layout, the Verilog-A model, crossed-corner results, run time of CI (run_time.md) |
