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

## Results

RESULTS_TABLE

## Use

The project needs ngspice, the SKY130 kit under `$PDK_ROOT`, Python 3 with numpy, scipy and pytest (`pip install -r requirements.txt`), and `signoff`, the sign-off command installed on the project's machines. Only a run whose last line reads SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything that failed is on the list of open items in `signoff/pending`.

The main job simulates the whole circuit at the typical corner, bench by bench, and prints every figure:

    make typical

The tests are the known-answer cases of the measurement package, then the whole sign-off over every corner and mismatch sample (about half an hour on 8 cores):

    make test

A single bench at a single corner runs with `signoff sim signoff/ldo.toml BENCH --corner tt`.

## Files

| Path | Contents |
|---|---|
| spice/ | one subcircuit a file, and the top netlist ldo.spice with estimated wire loads |
| benches/ | plain ngspice decks, one a bench |
| ldomeas/ | the measurements ngspice cannot make: raw-file reader, Tian loop gain and margins, undershoot, settling |
| signoff/ | the sign-off configuration, the locked rows and the open items |
| tests/ | pytest cases, their inputs in tests/cases/ and the planted faults in tests/faults/ |
| tools/ | the generator of the DAC and string rows of ldo_core |
| doc/ | datasheet, design review, failure notes |
