# falloff-ldo datasheet

falloff-ldo is a capless linear regulator on SKY130 for the program and erase drivers of an embedded non-volatile memory. A 5-bit code sets VOUT from 2.0 V to 3.55 V in 50 mV steps from a 4.5 to 5.5 V input. The output capacitor (100 pF of MIM) is inside the IP.

The error amplifier holds the bottom of R1 at V_REF while a code-set current I_R1 flows through R1, so V_OUT = V_REF + I_R1·R1 and the feedback factor stays near one on every code. A reference-current servo sets I_R0 = V_REF/R_tap, and a binary DAC of 1 µA PMOS units plus a fixed 16 units copies (16 + code)/10 of it into an NMOS mirror that sinks I_R1. R1 and R_tap are counts of one resistor unit, so V_OUT depends on V_REF, on unit counts and on a resistor ratio. This is the V_Y regulator of "Analog Circuit Design for Non-Volatile Memories" (Zurla, 2017), section 3.1.1, with a capless output and cascode compensation after section 3.1.2.1.

## Operation

- EN high with VCCD present starts the regulator. The reference loop is self-biased, and ldo_bias kicks PBIAS down until a unit copy reaches 0.75 of a tenth-scale copy of the string current, then holds the kick off with 0.35 of it. The error amplifier holds EAOUT and PGATE at VIN until its own bias is valid (RDY), then lets its VREF input rise through an RC of about 0.4 µs. From EN at code 00000 VOUT comes up without overshoot, with a load that draws no current at 0 V. A VIN ramp with EN high can overshoot at either code. On a slow ramp (1 ms) VOUT passes its target before VIN reaches its range: by 0.97% at code 00000 and 1.62% at code 11111 as VIN passes 3.9 V at tt, and by 0.96% and 1.59% as VIN passes 4.1 V at ff_hot. A 1 µs ramp at the fast hot corner overshoots at code 11111 (1.21%, then 2.56% under, at ff_hot) and not at code 00000. The function bench's 10 µs ramp does not overshoot, at any of the five corners. These figures are over the settled VOUT, from runs of the function bench's deck on commit a6a463f (extracted core, other blocks on their schematics, its 1 mA load that fades out below 0.2 V): the 10 µs ramp by `signoff sim` at each corner, the 1 ms and 1 µs ramps by hand with only the ramp changed. CI runs the 10 µs ramp only. From EN at code 11111 VOUT overshoots by up to 1.8% and dips by up to 2.6% at the hot corners, because the reference current is still settling when VOUT is let up (doc/failures.md, Start-up).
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

The output capacitor is inside the IP. The loop was simulated with that 100 pF and an ideal current-sink load only, so capacitance added at VOUT is outside what was simulated. The start-up statements and figures assume a load that draws no current with VOUT at 0 V. A load that keeps drawing current while the regulator is off pulls VOUT below VSS through the junctions, and the next start-up then overshoots at either code: with the function bench's load held at 1 mA while EN is low at ff_hot, VOUT sits at -0.60 V, and the start-up from EN peaks 2.84% over the settled VOUT at code 00000 and 2.02% at code 11111 (hand runs of that deck on commit a6a463f, extracted core, other blocks on their schematics). EN, CODE and TRIM are static logic pins. The IP has no clock and no clocked logic, so no logic bench, reset test, digital flow or logic fault applies to it.

## Electrical characteristics

The figures are from one run, .ci/run on a clean clone of commit 2552b98, 2026-12-21 09:56 UTC. Min and Max span the five corners (tt, ss_cold, ss_hot, ff_cold and ff_hot) and, for the rows with samples, 30 fixed-seed mismatch samples a corner. Typ is the tt figure, or the median of its 30 samples. Every transistor figure is from the extracted ldo_core (Magic, capacitance only, shorted dummies left out) with the other blocks on their schematics and the estimated wire loads between blocks; signoff labels such a row "schematic", and the run's cells.spice shows the extracted core. tools/results_table.py --spread wrote the tables.

The drawn core alone, with the servo and the error amplifier ideal:

| Row | Limit | Min | Typ | Max | Unit | Worst at | Netlist | Status |
|---|---|---|---|---|---|---|---|---|
| accuracy_core | at most 3 | 0.009615 | 0.07204 | 0.206 | % | ss_cold sample 16 | layout (ldo_core extracted) | met |

The whole regulator:

| Row | Limit | Min | Typ | Max | Unit | Worst at | Netlist | Status |
|---|---|---|---|---|---|---|---|---|
| function_tt | at most 3 | 0.128 | 0.128 | 0.128 | % | tt | schematic (ldo_core extracted) | met |
| function | at most 3 | 0.07417 | 0.128 | 0.1746 | % | ss_cold | schematic (ldo_core extracted) | met |
| startup | at most 20 | 11.4 | 12.63 | 13.67 | us | ss_hot | schematic (ldo_core extracted) | met |
| burst | at most 350 | 19.02 | 22.88 | 26.1 | mV | ss_hot | schematic (ldo_core extracted) | met |
| stability | at least 45 | 51.24 | 54.16 | 55.03 | deg | ss_cold | schematic (ldo_core extracted) | met |
| flat_loop | at most 1.5 | 1.021 | 1.028 | 1.06 |  | ss_hot | schematic (ldo_core extracted) | met |
| crossover | at least 5 (stretch) | 5.029 | 6.635 | 8.9 | MHz | ss_hot | schematic (ldo_core extracted) | met |
| servo_stability | at least 45 | 66.16 | 77.16 | 87.1 | deg | ff_hot | schematic (ldo_core extracted) | met |
| accuracy | at most 3 | 0.0205 | 0.2325 | 0.7834 | % | ff_cold sample 8 | schematic (ldo_core extracted) | met |
| accuracy_stretch | at most 1.5 (stretch) | 0.0205 | 0.2325 | 0.7834 | % | ff_cold sample 8 | schematic (ldo_core extracted) | met |
| code_change | at most 3 | 0.7766 | 1.058 | 1.464 | us | ss_hot | schematic (ldo_core extracted) | met |
| psrr | at least 26 | 36.94 | 38.6 | 39.72 | dB | ss_hot vdd=4.5 | schematic (ldo_core extracted) | met |
| power | at most 600 | 456.4 | 456.4 | 456.4 | uA | tt | schematic (ldo_core extracted) | met |
| model_agreement | at most 15 | 3.748 | 11.38 | 11.38 | % | tt | schematic (ldo_core extracted) | met |
| level | at most 100 | 5.58 |  | 5.58 | ns | ss_cold vdd=5.5 | schematic (ldo_core extracted) | met |
| startup_peak | at most 5 | -0.1426 | -0.0958 | 1.433 | % | ff_hot | schematic (ldo_core extracted) | met |
| detector_margin | at least 1.7 | 2.412 | 2.44 | 2.445 |  | ss_hot | schematic (ldo_core extracted) | met |
| stability_noload | at least 45 | 46.57 | 49.74 | 51.79 | deg | ff_hot | schematic (ldo_core extracted) | met |
| ratio_spread | at most 0.001 (sigma/mean) | 0.0006816 | 0.0008615 | 0.001075 |  | ss_cold, sigma/mean of 30 samples | schematic (ldo_core extracted) | missed |
| code_staircase | at most 25 | 3.739 | 4.739 | 6.045 | mV | ff_hot | schematic (ldo_core extracted) | met |
| vccd_loss | at most 0.1 | 2.151e-09 | 7.148e-09 | 1.313e-07 | V | ff_hot | schematic (ldo_core extracted) | met |
| vin_first | at most 0.1 | 0.004134 | 0.005504 | 0.00661 | V | ss_cold | schematic (ldo_core extracted) | met |
| disabled_current | at most 1 | 0.436 | 0.4594 | 0.7303 | uA | ff_hot | schematic (ldo_core extracted) | met |
| disabled_output | at most 0.1 | 1.054e-05 | 1.186e-05 | 1.747e-05 | V | ff_cold | schematic (ldo_core extracted) | met |
| reenable_overshoot | at most 5 | -0.1959 | -0.05881 | 1.342 | % | ff_hot | schematic (ldo_core extracted) | met |
| buffer_slew | at least 55 | 69.34 | 70.22 | 71.14 | uA | ff_cold | schematic (ldo_core extracted) | met |
| pgate_pole | at least 100 | 204 | 240.5 | 283.2 | MHz | ss_hot | schematic (ldo_core extracted) | met |

ratio_spread is open in signoff/pending. model_agreement is the Verilog-A model against the transistors at the same corner. In 14 runs of this run the operating point came only from ngspice's transient fallback (the loop bench at tt, ss_hot and ff_hot, the psrr bench at ss_hot and ff_hot, and 9 of the 150 accuracy samples), which signoff notes; their figures stand as printed. The quiescent current is 456.4 µA at tt and 375.9 to 555.8 µA over the twelve crossed corners (make corners, doc/corners.md). The records of the model alone are below.

| Figure (model alone, make map and make bursts on the tree of commit 2dffec8) | tt | ss_hot |
|---|---|---|
| Slowest code change of the 32 x 32 map, to within 1% | 1.073 µs (11111 to 00000) | 1.485 µs (11111 to 00000) |
| Median code change of the map | 0.721 µs | 0.988 µs |
| Deepest undershoot of 1,000 random write bursts | 24.70 mV | 28.70 mV |
| Slowest settling after a load step or release, to within 0.1% | 0.438 µs | 0.538 µs |

The model's settling after a load edge is slower than the transistors' (0.35 to 0.44 µs against 0.18 to 0.37 µs at tt), and 54 bursts at tt and 68 at ss_hot end before it settles (doc/model.md, Write-burst patterns).

## Curves

The transistor curves are from the runs at tt of the same CI run (extracted core), and one start-up figure from its run at ff_hot, drawn by tools/plots.py. The code maps and the burst pattern are model figures, drawn by make map and make bursts.

![Write burst](img/burst_tt.png)

![Loop gain at VFB](img/loop_tt.png)

![PSRR](img/psrr_tt.png)

![Code change](img/codestep_tt.png)

![Program staircase](img/staircase_tt.png)

![Start-up at tt](img/startup_tt.png)

![Start-up at ff_hot, where code 11111 from EN overshoots by 1.43%](img/startup_ff_hot.png)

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
- start-up from EN and from a 10 µs VIN ramp at codes 00000 and 11111, with the unit current at the kick's release printed, a 0.5 µs EN gap, VCCD collapsing during regulation, and VIN rising with VCCD absent;
- the shortest bench of every block at twelve crossed corners outside CI (extracted core, doc/corners.md), where every row is met and the stretch crossover reads 4.93 MHz at ff with high R and C at 125 °C (signoff/pending), with V_DS - V_dsat of the reference branch printed at three trims;
- the write burst at codes 00000 and 11111 and the code step of 00000 to 11111 and back on the Verilog-A model, with its parameters from block benches at the same corner and both codes, at each corner;
- the 32 × 32 code-transition map and 1,000 write bursts of random length, gap and code on the Verilog-A model alone, at tt and ss_hot, outside CI (make map, make bursts, model figures in Verilog-A model).

Known gaps of what was simulated:
- in some runs ngspice reached the operating point only by its transient fallback (40 µs from power-up, spice.init), which signoff notes, and their figures stand as printed: in the clean-clone CI the loop bench at tt, ss_hot and ff_hot, the psrr bench at ss_hot and ff_hot, and 9 of the 150 accuracy samples; in make corners (doc/corners.md) the burst and codestep benches at fs_cold, the loop bench at ff_hot_4v5, ff_hot_5v5, sf_cold, sf_hot and ss_lowrc_hot, and the psrr bench at ff_hot_4v5, ff_hot_5v5, fs_hot and ss_lowrc_hot;
- the antenna rules are not run on the drawn core, and the density rules only on cells marked for them, as signoff notes;
- the kit's rules licon.15 (npc around a poly contact, 0.1 µm) and diff/tap.22 (hvi around the diff and tap it marks, 0.18 µm) are in neither deck that signoff runs; the drawn core of commit 8a6a758 meets both by a KLayout query run by hand, and CI does not check them (README, Known issues);
- the headroom of the core's own devices is printed only when the core is simulated from its schematic, because ngspice finds no values for the devices inside an extracted cell;
- the operating point still needs gmin stepping everywhere (doc/failures.md, Operating point).

Not simulated:
- the code-transition map and the burst patterns at ss_cold, ff_cold and ff_hot, and on the transistors;
- trim codes other than 1000 at the output (the servo bench covers trims 0000, 1000 and 1111), and accuracy after trim;
- loop and servo margins with mismatch, and noise (ngspice could only estimate it from .noise, and the benches use KLU, which breaks .noise);
- DC load and line regulation as separate figures;
- the wires between blocks as drawn, because only the core is drawn.
