# falloff-ldo datasheet

falloff-ldo is a capless linear regulator on SKY130 for the program and erase drivers of an embedded non-volatile memory. A 5-bit code sets VOUT from 2.0 V to 3.55 V in 50 mV steps from a 4.5 to 5.5 V input. The output capacitor (100 pF of MIM) is inside the IP.

The error amplifier holds the bottom of R1 at V_REF while a code-set current I_R1 flows through R1, so V_OUT = V_REF + I_R1·R1 and the feedback factor stays near one on every code. A reference-current servo sets I_R0 = V_REF/R_tap, and a binary DAC of 1 µA PMOS units plus a fixed 16 units copies (16 + code)/10 of it into an NMOS mirror that sinks I_R1. R1 and R_tap are counts of one resistor unit, so V_OUT depends on V_REF, on unit counts and on a resistor ratio. This is the V_Y regulator of "Analog Circuit Design for Non-Volatile Memories" (Zurla, 2017), section 3.1.1, with a capless output and cascode compensation after section 3.1.2.1.

## Operation

- EN high with VCCD present starts the regulator. The reference loop is self-biased and ldo_bias lifts the servo follower until the string conducts, then releases it. The error amplifier holds EAOUT and PGATE at VIN until its own bias is valid (RDY), then lets its VREF input rise through an RC of about 0.4 µs, so VOUT comes up without overshoot, also when VIN ramps with EN already high.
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

Each figure is the worst of its row over the five corners (tt, ss_cold, ss_hot, ff_cold and ff_hot) and, for the rows with samples, over 30 fixed-seed mismatch samples a corner, from the runs of 2026-12-20 that the README's Results section lists, tabulated by tools/results_table.py. accuracy, accuracy_stretch and ratio_spread cover ss_cold and ff_cold only. accuracy_core is from the extracted core (layout), every other row from the schematic netlists with the estimated wire loads between blocks. Rows that are missed or not measured stand in signoff/pending.

| Row | Limit | Worst | Where | Netlist | Run | Status |
|---|---|---|---|---|---|---|
| accuracy_core | at most 3 % | 0.4812 % | ss_cold sample 19 | layout | clean-clone make test | met |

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

## Curves

All curves are from the schematic at tt (5 V, 27 °C), drawn by tools/plots.py from the raw files of the same sign-off run.

![Write burst](img/burst_tt.png)

![Loop gain at VFB](img/loop_tt.png)

![Code change](img/codestep_tt.png)

![Program staircase](img/staircase_tt.png)

![Start-up](img/startup_tt.png)

![Drawn core](img/core_layout.png)

## What was simulated and what was not

Every figure of the tables is from ngspice with the kit's models, junction areas and the estimated wire loads between blocks in spice/ldo.spice. ldo_core is simulated from its extraction (capacitance only, Magic) in every bench of the regulator and in the core bench, and the other blocks from their schematics. No figure comes from a model but model_agreement, which compares the Verilog-A model's undershoot with that of the schematic netlists at each corner (Verilog-A model, Results).

Simulated:
- every row at tt, ss_cold, ss_hot, ff_cold and ff_hot, and the level-shifter row at ss, -40 °C, VIN 5.5 V and VCCD 1.62 V;
- accuracy and the I_R1/I_R0 spread over 30 fixed-seed mismatch samples at each corner, all 32 codes walked in one transient (each code held 2 µs and read over its last 100 ns);
- the core alone with ideal servo and error amplifier, every code over 30 samples at each corner, on the extracted layout;
- loop gain by Tian double injection at VFB and at PGATE, codes 00000, 10000 and 11111, at no load, 0.5 mA and 2.5 mA;
- the program staircase, 00000 up to 11111 and back one code at a time at 0.5 mA;
- start-up from EN and from a 10 µs VIN ramp, a 0.5 µs EN gap, VCCD collapsing during regulation, and VIN rising with VCCD absent;
- the shortest bench of every block at twelve crossed corners outside CI (schematic, doc/corners.md);
- the write burst at code 11111 and the code step of 00000 to 11111 and back on the Verilog-A model, with its parameters from block benches at the same corner, at each corner;
- the 32 × 32 code-transition map and 1,000 write bursts of random length, gap and code on the Verilog-A model alone, at tt and ss_hot, outside CI (make map, make bursts, model figures in Verilog-A model).

Not simulated:
- the code-transition map and the burst patterns at ss_cold, ff_cold and ff_hot, and on the transistors;
- trim codes other than 1000 at the output (the servo bench covers trims 0000, 1000 and 1111), and accuracy after trim;
- loop and servo margins with mismatch, and noise;
- DC load and line regulation as separate figures;
- the wires between blocks as drawn, because only the core is drawn.
