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

## Electrical characteristics

Each figure is the worst of its row over the five corners (tt, ss_cold, ss_hot, ff_cold and ff_hot) and, for the rows with samples, over 30 fixed-seed mismatch samples a corner, from the runs of 2026-12-20 that the README's Results section lists, tabulated by tools/results_table.py. accuracy, accuracy_stretch and ratio_spread cover ss_cold and ff_cold only. accuracy_core is from the extracted core (layout), every other row from the schematic netlists with the estimated wire loads between blocks. Rows that are missed or not measured stand in signoff/pending.

{CORE_TABLE}

{LDO_TABLE}

## Curves

All curves are from the schematic at tt (5 V, 27 °C), drawn by tools/plots.py from the raw files of the same sign-off run.

![Write burst](img/burst_tt.png)

![Loop gain at VFB](img/loop_tt.png)

![Code change](img/codestep_tt.png)

![Program staircase](img/staircase_tt.png)

![Start-up](img/startup_tt.png)

![Drawn core](img/core_layout.png)

## What was simulated and what was not

Every figure of the tables is from ngspice with the kit's models, junction areas and the estimated wire loads between blocks in spice/ldo.spice. ldo_core is simulated from its extraction (capacitance only, Magic) in every bench of the regulator and in the core bench, and the other blocks from their schematics. No figure comes from a model.

Simulated:
- every row at tt, ss_cold, ss_hot, ff_cold and ff_hot, and the level-shifter row at ss, -40 °C, VIN 5.5 V and VCCD 1.62 V;
- accuracy and the I_R1/I_R0 spread over 30 fixed-seed mismatch samples at each corner, all 32 codes walked in one transient (each code held 2 µs and read over its last 100 ns);
- the core alone with ideal servo and error amplifier, every code over 30 samples at each corner, on the extracted layout;
- loop gain by Tian double injection at VFB and at PGATE, codes 00000, 10000 and 11111, at no load, 0.5 mA and 2.5 mA;
- the program staircase, 00000 up to 11111 and back one code at a time at 0.5 mA;
- start-up from EN and from a 10 µs VIN ramp, a 0.5 µs EN gap, VCCD collapsing during regulation, and VIN rising with VCCD absent;
- the shortest bench of every block at twelve crossed corners outside CI (schematic, doc/corners.md).

Not simulated:
- the Verilog-A model, the 32 × 32 code-transition map and long burst patterns, which wait for the model;
- trim codes other than 1000 at the output (the servo bench covers trims 0000, 1000 and 1111), and accuracy after trim;
- loop and servo margins with mismatch, and noise;
- DC load and line regulation as separate figures;
- the wires between blocks as drawn, because only the core is drawn.
