# falloff-ldo datasheet

falloff-ldo is a capless linear regulator on SKY130 for the program and erase drivers of an embedded non-volatile memory. A 5-bit code sets VOUT from 2.0 V to 3.55 V in 50 mV steps from a 4.5 to 5.5 V input. The output capacitor (100 pF of MIM) is inside the IP.

The error amplifier holds the bottom of R1 at V_REF while a code-set current I_R1 flows through R1, so V_OUT = V_REF + I_R1·R1 and the feedback factor stays near one on every code. A reference-current servo sets I_R0 = V_REF/R_tap, and a binary DAC of 1 µA PMOS units plus a fixed 16 units copies (16 + code)/10 of it into an NMOS mirror that sinks I_R1. R1 and R_tap are counts of one resistor unit, so V_OUT depends on V_REF, on unit counts and on a resistor ratio. This is the V_Y regulator of "Analog Circuit Design for Non-Volatile Memories" (Zurla, 2017), section 3.1.1, with a capless output and cascode compensation after section 3.1.2.1.

## Operation

- EN high with VCCD present starts the regulator. The reference loop is self-biased and ldo_bias lifts the servo follower until the string conducts, then releases it.
- EN low, or VCCD absent, turns every current off, pulls PGATE and EAOUT to VIN and VOUT to VSS. ldo_enable detects VCCD in the VIN domain, so a lost logic supply cannot leave the regulator on.
- A code change moves only the DAC steering switches. Every unit keeps running, steered either into the mirror or into VSS.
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

RESULTS_TABLE

## Curves

All curves are from the schematic at tt (5 V, 27 °C), drawn by tools/plots.py from the raw files of `make typical`.

![Write burst](img/burst_tt.png)

![Loop gain at VFB](img/loop_tt.png)

![Code change](img/codestep_tt.png)

![Start-up](img/startup_tt.png)

## What was simulated and what was not

SIMULATED_NOTES
