# falloff-ldo datasheet

falloff-ldo is a capless linear regulator on SKY130 for the program and erase drivers of an embedded non-volatile memory. A 5-bit code sets VOUT from 2.0 V to 3.55 V in 50 mV steps from a 4.5 to 5.5 V input. The output capacitor (100 pF of MIM) is inside the IP.

The error amplifier holds the bottom of R1 at V_REF while a code-set current I_R1 flows through R1, so V_OUT = V_REF + I_R1·R1 and the feedback factor stays near one on every code. A reference-current servo sets I_R0 = V_REF/R_tap, and a binary DAC of 1 µA PMOS units plus a fixed 16 units copies (16 + code)/10 of it into an NMOS mirror that sinks I_R1. R1 and R_tap are counts of one resistor unit, so V_OUT depends on V_REF, on unit counts and on a resistor ratio. This is the V_Y regulator of "Analog Circuit Design for Non-Volatile Memories" (Zurla, 2017), section 3.1.1, with a capless output and cascode compensation after section 3.1.2.1.

## Operation

- EN high with VCCD present starts the regulator. The reference loop is self-biased, and ldo_bias kicks PBIAS down until a unit copy reaches 0.75 of a tenth-scale copy of the string current, then holds the kick off with 0.35 of it. The error amplifier holds EAOUT and PGATE at VIN until its own bias is valid (RDY), then lets its VREF input rise through an RC of about 0.4 µs. VOUT comes up without overshoot at code 00000 and when VIN ramps with EN already high. From EN at code 11111 it overshoots by up to 1.8% and dips by up to 2.6% at the hot corners, because the reference current is still settling when VOUT is let up (doc/failures.md, Start-up).
- EN low, or VCCD absent, turns every current off, pulls PGATE and EAOUT to VIN and VOUT to VSS. ldo_enable detects VCCD in the VIN domain, so a lost logic supply cannot leave the regulator on.
- A code change moves only the DAC steering switches. Every unit keeps running, steered either into the mirror or into a dump diode, and each steering pair opens before it closes, so a one-step change takes VOUT from one target to the next with no dip or peak outside the two (the program staircase).
- The error amplifier's tail follows the load through a capped copy of the pass current, so the regulation crossover is lower at no load, where the inner Cc loop is slow, and higher under load.
- TRIM selects the tap of R_tap, 1.25 kΩ a step (about 1% of V_OUT − V_REF), 1000 at mid-code.

## Pins

| Pin | Direction | Level | Function |
|---|---|---|---|
| VIN | supply | 4.5 to 5.5 V | regulator input |
| VCCD | supply | 1.62 to 1.98 V | logic supply of the pin level shifters |
| VSS | ground | 0 V | substrate and return |
| VREF | input | 1.2 V | reference, drives only gates |
| EN | input | VCCD logic | enable |
| CODE[4:0] | input | VCCD logic | V_OUT = 2.0 V + 50 mV × code |
| TRIM[3:0] | input | VCCD logic | R_tap trim, 1000 at mid-code |
| VOUT | output | 2.0 to 3.55 V | 0.5 to 2.5 mA, 100 pF inside |

## Operating conditions

| Parameter | Min | Typ | Max | Unit |
|---|---|---|---|---|
| VIN | 4.5 | 5.0 | 5.5 | V |
| VCCD | 1.62 | 1.8 | 1.98 | V |
| VREF | | 1.2 | | V |
| Load current | 0.5 | | 2.5 | mA |
| Junction temperature | -40 | 27 | 125 | °C |
| Load-current edge | 100 | | | ns |

The output capacitor is inside the IP. The loop was simulated with that 100 pF and an ideal current-sink load only, so capacitance added at VOUT is outside what was simulated. EN, CODE and TRIM are static logic pins. The IP has no clock and no clocked logic, so no logic bench, reset test, digital flow or logic fault applies to it.

## Electrical characteristics

The figures are from one run, .ci/run on a clean clone of commit 362e42d, 2026-12-20 17:06 UTC. Min and Max span the five corners (tt, ss_cold, ss_hot, ff_cold and ff_hot) and, for the rows with samples, 30 fixed-seed mismatch samples a corner. Typ is the tt figure, or the median of its 30 samples. Every transistor figure is from the extracted ldo_core (Magic, capacitance only, shorted dummies left out) with the other blocks on their schematics and the estimated wire loads between blocks. tools/results_table.py --spread wrote the tables.

The drawn core alone, with the servo and the error amplifier ideal:

| Row | Limit | Min | Typ | Max | Unit | Worst at | Netlist | Status |
|---|---|---|---|---|---|---|---|---|
| accuracy_core | at most 3 | 0.008169 | 0.06326 | 0.2207 | % | ss_cold sample 22 | extracted core | met |

The whole regulator:

| Row | Limit | Min | Typ | Max | Unit | Worst at | Netlist | Status |
|---|---|---|---|---|---|---|---|---|
| function_tt | at most 3 | 0.04175 | 0.04175 | 0.04175 | % | tt | extracted core, schematic blocks | met |
| function | at most 3 | 0.04175 | 0.04175 | 0.08675 | % | ss_hot | extracted core, schematic blocks | met |
| startup | at most 20 | 12.5 | 15.54 | 19.43 | us | ss_hot | extracted core, schematic blocks | met |
| burst | at most 350 | 10.68 | 15.92 | 24.61 | mV | ss_hot | extracted core, schematic blocks | met |
| stability | at least 45 | 53.73 | 56.77 | 58.59 | deg | ss_hot | extracted core, schematic blocks | met |
| flat_loop | at most 1.5 | 1.009 | 1.01 | 1.017 |  | ff_cold | extracted core, schematic blocks | met |
| crossover | at least 5 (stretch) | 5.083 | 6.968 | 9.525 | MHz | ss_hot | extracted core, schematic blocks | met |
| servo_stability | at least 45 | 68.25 | 77.37 | 85.21 | deg | ff_hot | extracted core, schematic blocks | met |
| accuracy | at most 3 | 0.0092 | 0.2543 | 0.6463 | % | ss_cold sample 11 | extracted core, schematic blocks | met |
| accuracy_stretch | at most 1.5 (stretch) | 0.0092 | 0.2543 | 0.6463 | % | ss_cold sample 11 | extracted core, schematic blocks | met |
| code_change | at most 3 | 0.7885 | 1.073 | 1.475 | us | ss_hot | extracted core, schematic blocks | met |
| psrr | at least 26 | 28.04 | 28.89 | 29.73 | dB | ss_cold vdd=4.5 | extracted core, schematic blocks | met |
| power | at most 600 | 515.8 | 515.8 | 515.8 | uA | tt | extracted core, schematic blocks | met |
| model_agreement | at most 15 | 4.18 | 6.185 | 8.13 | % | ff_cold | model against extracted core, schematic blocks | met |
| level | at most 100 | 8.795 |  | 8.795 | ns | ss_cold vdd=5.5 | extracted core, schematic blocks | met |
| startup_peak | at most 5 | -0.0828 | -0.0413 | -0.0413 | % | tt | extracted core, schematic blocks | met |
| stability_noload | at least 45 | 46.14 | 48.92 | 50.65 | deg | ff_hot | extracted core, schematic blocks | met |
| ratio_spread | at most 0.001 (sigma/mean) | 0.0006444 | 0.0008427 | 0.001074 |  | ss_cold, sigma/mean of 30 samples | extracted core, schematic blocks | missed |
| code_staircase | at most 25 | 2.904 | 3.743 | 7.509 | mV | ff_hot | extracted core, schematic blocks | met |
| vccd_loss | at most 0.1 | 2.151e-09 | 7.148e-09 | 1.313e-07 | V | ff_hot | extracted core, schematic blocks | met |
| vin_first | at most 0.1 | 0.004135 | 0.005507 | 0.006606 | V | ss_cold | extracted core, schematic blocks | met |
| disabled_current | at most 1 | 0.337 | 0.3434 | 0.5431 | uA | ff_hot | extracted core, schematic blocks | met |
| disabled_output | at most 0.1 | 1.039e-05 | 1.181e-05 | 1.71e-05 | V | ff_cold | extracted core, schematic blocks | met |
| reenable_overshoot | at most 5 | -2.139 | -0.3395 | -0.02365 | % | ff_cold | extracted core, schematic blocks | met |
| pgate_pole | at least 100 | 237.5 | 277.8 | 317.7 | MHz | ss_hot | extracted core, schematic blocks | met |

ratio_spread is open in signoff/pending. model_agreement is the Verilog-A model against the transistors at the same corner. After this run the model's core bench was changed to a pulse source (commit 6809a83). A second clean-clone CI run on commit 0fd5fb7 gave every figure above unchanged but model_agreement, 4.20 to 8.15% (doc/model.md). The records of the model alone are below.

| Figure (model alone, make map and make bursts, commit 6809a83) | tt | ss_hot |
|---|---|---|
| Slowest code change of the 32 x 32 map, to within 1% | 1.145 µs (11111 to 00000) | 1.565 µs (11111 to 00000) |
| Median code change of the map | 0.760 µs | 1.038 µs |
| Deepest undershoot of 1,000 random write bursts | 14.93 mV | 23.57 mV |
| Slowest settling after a load step or release, to within 0.1% | 0.134 µs | 0.158 µs |

## Curves

The transistor curves are from the runs at tt of the same CI run (extracted core), drawn by tools/plots.py. The code maps and the burst pattern are model figures, drawn by make map and make bursts.

![Write burst](img/burst_tt.png)

![Loop gain at VFB](img/loop_tt.png)

![PSRR](img/psrr_tt.png)

![Code change](img/codestep_tt.png)

![Program staircase](img/staircase_tt.png)

![Start-up](img/startup_tt.png)

![Accuracy over mismatch samples](img/accuracy_spread.png)

![Code-transition map at tt, model](img/code_map_tt.png)

![Code-transition map at ss_hot, model](img/code_map_ss_hot.png)

![Deepest burst of the pattern, model](img/bursts_worst.png)

![Drawn core](img/core_layout.png)

## What was simulated and what was not

Every transistor figure is from ngspice with the kit's models, junction areas and the estimated wire loads between blocks in spice/ldo.spice. ldo_core is simulated from its extraction (capacitance only, Magic, shorted dummies left out) in every bench of the regulator and in the core bench, and the other blocks from their schematics. model_agreement compares the Verilog-A model's undershoot with that of the transistors at each corner, and the map and burst records are the model's alone.

Simulated:
- every row at tt, ss_cold, ss_hot, ff_cold and ff_hot, and the level-shifter row at ss, -40 °C, VIN 5.5 V and VCCD 1.62 V;
- accuracy and the I_R1/I_R0 spread over 30 fixed-seed mismatch samples at each corner, all 32 codes walked in one transient (each code held 2 µs and read over its last 100 ns);
- the core alone with ideal servo and error amplifier, every code over 30 samples at each corner, on the extracted layout;
- loop gain by Tian double injection at VFB and at PGATE, codes 00000, 10000 and 11111, at no load, 0.5 mA and 2.5 mA;
- the program staircase, 00000 up to 11111 and back one code at a time at 0.5 mA;
- start-up from EN and from a 10 µs VIN ramp, a 0.5 µs EN gap, VCCD collapsing during regulation, and VIN rising with VCCD absent;
- the shortest bench of every block at twelve crossed corners outside CI (extracted core, doc/corners.md), where every row is met and the stretch crossover reads 4.93 MHz at ff with high R and C at 125 °C (signoff/pending), with V_DS - V_dsat of the reference branch printed at three trims;
- the write burst at codes 00000 and 11111 and the code step of 00000 to 11111 and back on the Verilog-A model, with its parameters from block benches at the same corner and both codes, at each corner;
- the 32 × 32 code-transition map and 1,000 write bursts of random length, gap and code on the Verilog-A model alone, at tt and ss_hot, outside CI (make map, make bursts, model figures in Verilog-A model).

Known gaps of what was simulated:
- in some runs ngspice reached the operating point only by its transient fallback (40 µs from power-up, spice.init), which signoff notes; doc/corners.md lists the crossed-corner runs, and the tables above come from runs whose notes are given under them;
- the antenna rules are not run on the drawn core, and the density rules only on cells marked for them, as signoff notes;
- the headroom of the core's own devices is printed only when the core is simulated from its schematic, because ngspice finds no values for the devices inside an extracted cell;
- the operating point still needs gmin stepping everywhere (doc/failures.md, Operating point).

Not simulated:
- the code-transition map and the burst patterns at ss_cold, ff_cold and ff_hot, and on the transistors;
- trim codes other than 1000 at the output (the servo bench covers trims 0000, 1000 and 1111), and accuracy after trim;
- loop and servo margins with mismatch, and noise (ngspice could only estimate it from .noise, and the benches use KLU, which breaks .noise);
- DC load and line regulation as separate figures;
- the wires between blocks as drawn, because only the core is drawn.
