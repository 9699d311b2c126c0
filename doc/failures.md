# Design failures

Each entry is a failure met while the circuit was brought up, with its cause and the fix. The entries of the sections Reference path, Code change, Regulation loop up to its minimum-load notes, Core bench, Level shifters and enable, and the first entries of Start-up and Matching were written before the core was drawn, and their figures are from the schematic of every block. Since the core was drawn, every bench of the regulator simulates ldo_core from its extraction and the other blocks from their schematics, and an entry names its netlist (extracted core, schematic core, or a run on a named commit) wherever its figures come from another one or from a comparison of the two.

## Reference path

- **Single-point current readings were off by up to 2.7%.** An `i(Vsource)` sample in a transient picks up timestep artefacts. We average over a window or read the operating point.
- **The bias outputs gave 12.1 µA instead of 10 µA.** The reference PMOS was a single 20 µm device, stronger than a three-device unit, and 1 µm fingers against 2 µm NMOS fingers added a narrow-width error. The reference is now a full unit copy and every finger is 2 µm wide.
- **Start-up took 18 to 21 µs from the start of a VIN ramp at tt and ss_cold.** I_R0 alone slews the 20 to 30 pF of unit gates at about 0.5 V/µs, which a 10 µs ramp cancels. The start-up circuit now pulls PBIAS down with about 40 µA while its node is high.
- **The start-up released late.** It sensed a node loaded with about 1.5 pF of sink gates. It now has its own 1 µA sense mirror.
- **Code 00000 read 0.10% low at ff_hot.** Steering switches of L = 0.5 µm leaked from the mirror input into units steered to VSS. The switches are now 2 µm long.
- **The mirror output cascode entered triode at ss_hot and ff_hot.** The high-overdrive cascode-bias diode rose with temperature. The bias now comes from a triode device under a diode, and the cascodes are 40 µm wide.
- **PCAS fell to 0.6 V at ss_cold.** The cascode of the PCAS current sink sat in triode. That cascode was removed.
- **I_R1 ripple from VIN reached 0.076 µA/V.** It came through the cascode drain capacitance to VIN. The cascodes were narrowed to W = 1 µm, and the longer switches later brought it to 0.078 µA/V, inside the 0.1 µA/V budget.
- **Two-device units spread 0.33% each.** That would have put the I_R1/I_R0 spread above 0.1%. The units are three 20 µm devices in series.

- **The follower kept no headroom at ss, low R, 125 °C, 4.5 V and trim 0000, even with I_R0 forced into the tap.** The M0 diode needed 3.11 V, which left PBIAS at 1.39 V against VTOP at 1.216 V, and the 10/1 follower had 0.171 V against 0.192 V of V_dsat (servo bench operating point, schematic). A 20/0.5 follower halves its V_dsat, but with 2.2 µm units that left 0.07 V. Units of 2.3 µm raise PBIAS by 55 mV and give 0.13 V. A follower of 80 µm and force switches four times wider would have given 0.11 V with 2.2 µm units, at a much larger cost in area and capacitance on VTOP.
- **The unit cascodes and the PCAS sink sat in triode at the same crossing.** PCAS was one PMOS diode drop below the replica, at least |V_T| with body effect (1.56 V there), which put PCAS at 0.19 V. The unit cascodes had -0.06 V and XPCS -0.14 V of margin, while the unit stacks kept 0.76 V. PCAS now drops 6.25 R_tap of resistor below a unit replica diode, a drop that holds over process and temperature because both resistors are res_high_po. A drop of 7.5 R_tap left XUCK 0.036 V at ss_hot, trim 0000, and 0.030 V at ff, 125 °C, 4.5 V. The resistor costs 1.8 dB of PSRR at tt and 4.5 V against the diode (36.0 against 37.8 dB).
- **XUCK cannot be held out of triode at ss, low R, 125 °C, 4.5 V from outside the core.** ncas sits at 2.22 V there, and at trim 0000 the drain-end device of the XUC stack and XUCK share no headroom in all (+0.31 and -0.31 V over V_dsat, servo bench), against the 0.2 V that two margins of 0.1 V need. No PCAS serves both. It takes a lower ncas or a wider XUCK, both inside ldo_core.

- **VOUT overshot 12 to 25% when EN returned.** PCAS was held at VIN while disabled and came down only after the NB sinks, so the DAC units turned on after PBIAS had settled, and their channel charge pulled PBIAS 0.1 to 0.2 V low. XKICKC now takes PCAS down with the start-up kick.
- **The kick still left 11.7% of overshoot at ff_cold.** A large sense gate on SN delayed the release of the kick by about 0.2 µs, which left PBIAS 0.2 V low. XSENSE keeps its 6:1 ratio with a small gate (W = 3 µm, L = 2 µm).

- **VOUT followed VIN to 4.8 V during a VIN ramp with EN high.** The EA and buffer bias comes from the ldo_bias sinks, whose gate node is charged by one 1 µA unit copy, and that copy only reaches its current near 4 V of VIN. Unbiased, EAOUT drifted low and the follower pulled PGATE down, so the pass device conducted fully from about 3.2 V (function bench, tt, 141% over target). A hold released by the start-up node did not act, because that node falls as soon as I_R0 flows, about 3 µs before the EA bias is valid. ldo_ea now detects its own sink current and holds EAOUT and PGATE at VIN until the sinks carry about half their current (RDY).
- **VOUT overshot 42% at ff_hot when EN rose.** The EA came out of saturation against a fixed VREF. Its VREF input now rises through 400 kΩ and 1 pF after RDY, so VOUT climbs from I_R1·R1 with the loop in regulation.
- **The soft-start filter alone cost crossover (8.28 to 7.01 MHz).** The input gate couples the tail into the 1 pF node above 1 MHz. A PMOS bypass shorts the filter 2 to 8 µs after release.
- **The bypass closed too early at ff_hot.** With one weak PMOS and 1.25 pF it closed before VRS had settled, and the EN peak was 3.2%. The delay is now a three-device stack into 2.5 pF.
- **The enable bench stopped with a timestep too small at ss_hot.** The gates of the RDY pull-up stack were switched by the enable, and its inner node kicked to -10 V. The stack gates are tied to VSS, and the detector NMOS is off while disabled, so the stack draws nothing then.
- **Releasing the hold without a soft start still overshot 4.6% at tt.** The output charged in about 150 ns. This is what the VREF soft start above is for.

## Code change

- **VOUT fell by up to 1 V at every code edge.** On 00000 to 11111 it dipped to 1.64 V before rising, and on 01111 to 10000 at 0.5 mA it fell from 2.75 V to 1.70 V for about 0.5 µs (codestep bench, tt). Both outputs of a code level shifter were high for a few ns at each edge, so both switches of a steering pair conducted and shorted the mirror input nin to VSS through the dump switch. nin fell from 1.27 to 0.64 V and recharged its 28 pF at the unit current. Units steered away from the mirror now run into a diode (ndump) instead of VSS, and the level-shifter outputs follow the latch node on their own side, so both are low for a few ns and a pair opens before it closes. A 1 µA unit only charges its own drain during that gap.
- **The dump diode alone still let VOUT dip 30 mV at 10111 to 11000.** ndump sits up to 0.35 V below nin, because it carries the dumped current and not the mirror current, and the overlap of the pair still drained nin into it (staircase bench, tt). The break-before-make outputs brought the largest excursion of the staircase to 2.3 mV at tt.
- **The operating point of the core failed plain Newton at codes above 24.** At code 11111 no unit is dumped and ndump floated with only leakage. A PMOS from PBIAS keeps about 0.4 µA in the dump diode.
- **With the drawn core the carry from 01111 to 10000 dips 7.5 mV.** At ff_hot the staircase bench reads VOUT 7.5 mV below 2.75 V for about 0.1 µs before it rises to 2.80 V, against 2.8 mV with the schematic core (CI run of commit 362e42d). The carry swaps the 15 units of bits 0 to 3 out of the mirror for the 16 of bit 4. The extraction adds wiring capacitance on the steering nets, nin and ndump, which is the likely cause, but the share of each net was not isolated. The row code_staircase (at most 25 mV, half a step) is met at every corner, and no mend is made.

## Matching

- **I_R1/I_R0 spread 0.1027% at ss_cold (first attempt).** Three-device units of 3 µm by 20 µm and two-device mirror fingers (accuracy bench, 30 samples). The core bench, with the servo and the error amplifier ideal, read 0.117% for the same core at ss_cold. Longer mirror fingers alone gave 0.104% (three devices) and 0.106% (four devices, 9 samples), so the units dominate.
- **Four-device units of 3 µm missed the start-up time (second attempt).** The spread fell to 0.069% (core bench, ss_cold, 22 samples), but the PBIAS time constant C/gm grows as sqrt(W)·L^1.5 and rose by half. The start-up kick released with PBIAS 0.5 V above its operating point, and VOUT was still 1.97 V at 21 µs at ss_hot (function bench).
- **Four-device units of 1.5 µm lost their headroom at 4.5 V.** Current mismatch at a fixed current does not depend on W, and the narrow unit kept the start-up time (18.2 µs at ss_hot) with a spread of 0.065% (core bench, ss_cold, 30 samples). Its overdrive, about 2 V at ss_hot, left the unit cascodes and stacks near triode with PCAS at 0.27 V, so the unit current followed VIN. PSRR fell to 16.9 dB at ss_hot with 2.85 µA/V of I_R1 ripple, and code 00000 read 1.2% low (psrr bench, schematic). The three-device mirror fingers of this attempt had also lifted nin by 0.26 V.
- **Third attempt.** Four-device units of 2 µm by 20 µm with two-device mirror fingers, and the PCAS replica cascode four times wider so that PCAS sits higher. Spread 0.081% (core bench, ss_cold, 17 of 30 samples) and 0.082% on the whole circuit (accuracy bench, ss_cold, 30 samples, schematic), start-up 18.9 µs and PSRR 39.4 dB at ss_hot with 0.19 µA/V of I_R1 ripple (function and psrr benches, schematic).

- **The spread missed again with the extracted core.** With the drawn core in the regulator, the accuracy bench read 0.1074% at ss_cold (30 samples) against 0.0817% on the schematic core. The extraction changes the device list, so the same seed gives each unit another draw, and a sigma from 30 samples is itself uncertain by about 13%. The limit of 0.1% sits inside that uncertainty of the third attempt, and the row stays open with this figure (signoff/pending).
- **PSRR fell by about 10 dB with the drawn core.** At ss_hot the extracted core gives 28.3 dB and 0.74 µA/V of I_R1 ripple at 100 kHz, against 39.3 dB and 0.19 µA/V with the schematic core (psrr bench, same circuits). The ripple of PBIAS against VIN is 8 times larger at 100 kHz and rises with frequency, so the cause is capacitive. The PBIAS gate bus has 236 fF of wiring to 273 other nets in the extraction, mostly the unit drains and stack nodes that cross it, against 745 fF to VIN. PBIAS is held only by the M0 diode (a few µS), so that divider puts VIN ripple on the gates of every unit. A bypass capacitor on PBIAS would slow the start-up, which has 0.6 µs of margin at ss_hot. The row is met at every corner (28.3 dB worst against 26), and the bus is not yet shielded from the drain wires.

Two changes to the second drawing were then tried, each on the extracted core with every other block on its schematic (accuracy bench, 30 samples a corner). The first attempt of the drawing (commit eb92c13, four-device M0 stacks like the units and two-device mirror fingers) read 0.1075% at ss_cold and 0.0967% at ff_cold. On the benches of commit 0391ef3 it starts in 13.7 µs at ss_hot without overshoot or dip (startup_peak -0.07%, function bench), and the lowest headroom of the reference branch at ss with low R and C, 125 °C and 4.5 V is 0.125 V, on the servo follower at trim 0000 (servo bench of corners/crossings.toml).

- **Three-device mirror fingers met the spread at ss_cold but bent the start-up.** Each finger became three NMOS of 30 µm by 20 µm, so W/L and the level of nin stay and the mirror mismatch falls to about two thirds. The spread read 0.0868% at ss_cold and 0.0771% at ff_cold (commit c5012fb), and the mean of I_R1/I_R0 moves by only 0.05% between the two. The function bench at ss_hot still meets its rows (14.2 µs, startup_peak 2.49%), but the start-up is no longer monotonic. At code 00000 VOUT stops near 0.94 V, falls back by 33 mV (56 mV when VIN ramps) and needs 3 µs more to settle, and at code 11111 it overshoots the settled level by 2.6%. The gates on nin have 2.25 times the area of the two-device fingers and only the DAC current charges them, so I_R1 lags the regulation loop, and VOUT follows FB until the mirror turns on.
- **M0 stacks of five devices gained nothing that 30 samples can show.** Each M0 stack became five PMOS of 2.895 µm by 20 µm against four 2.3 µm devices in a unit, so V_SG stays and the I_R0 mismatch falls to about 0.8. The columns that hold M0 are 24.2 µm wide. A width of 1.25 times the unit (2.875 µm) left the stack weaker than the units, and 2.895 µm puts the corners on both sides of the nominal ratio. With the three-device fingers as well (commit db70fc3) the spread reads:

  | Corner | I_R1/I_R0 spread (%) | Mean of I_R1/I_R0 | Worst error (%) |
  |---|---|---|---|
  | tt | 0.0701 | 4.6965 | 0.785 |
  | ss_cold | 0.0868 | 4.6953 | 0.763 |
  | ss_hot | 0.0616 | 4.6682 | 1.127 |
  | ff_cold | 0.0775 | 4.7212 | 1.034 |
  | ff_hot | 0.0556 | 4.7000 | 0.844 |

  The ratio now moves with the corner, because the M0 stack and the unit stack with its cascode differ in length and width. Its mean rises by 0.55% from ss_cold to ff_cold, against 0.06% for the first attempt (15 of its ff_cold samples kept), and the worst error at ss_hot comes within 0.37% of the 1.5% stretch limit. The start-up has the dip and the overshoot of the mirror change (15.3 µs, startup_peak 2.10%, function bench, ss_hot). PSRR reads 36.9 dB with 0.260 µA/V of I_R1 ripple (psrr bench, ss_hot), and the first attempt read 36.9 dB and 0.263 µA/V on the benches of its own commit. At ss with low R and C, 125 °C and 4.5 V the lowest headroom of the reference branch is 0.133 V, on the servo follower at trim 0000, with 66.4° of servo phase margin, so the five-device stack gains 8 mV there. The M0 devices and the units are not read there, because ngspice finds no values for the devices of the extracted cell.
- **M0 stacks of five devices alone missed the spread.** With the two-device fingers of the first attempt (commit 5a1768a) the spread read 0.1043% at ss_cold, against 0.1075% without them, and with the three-device fingers it reads 0.0868% at ss_cold with or without them. So the mirror carries the gain. The start-up at ss_hot is monotonic again, with no overshoot (15.4 µs, startup_peak -0.29%, function bench). The larger M0 gate area slows PBIAS, and the start-up takes 1.7 µs longer than in the first attempt on the same benches.

The drawing kept is the first attempt (commit eb92c13), and ratio_spread stays open at its 0.1075% (signoff/pending): the mirror fingers that meet the spread would need the start-up to charge the larger gates on nin first, for instance a kick on nin, and the M0 change makes the ratio depend on the corner for no gain. The branches layout2 (both changes), layout2-attempt2 and layout2-attempt3 hold the other drawings.

## Regulation loop

- **The EA PMOS loads sat in triode with 0.28 V across them.** VCP was too high. The VCP diode was weakened and the PMOS cascodes widened.
- **The PGATE-probe margin stuck near 47°.** The 5 µA cascode-bias diodes are soft, so gate coupling roughly doubled the EAOUT capacitance above a few MHz. VCN and VCP are bypassed with 0.5 pF (VCN to VSS, VCP to VIN), which gave 55 to 57°.
- **The no-load margin was 7 to 25°.** At 16 to 47 µA the pass device's gm puts the inner Cc loop's crossover below the regulation crossover. A minimum load of about 140 µA in ldo_ea raised it to 38 to 50°, with 37.25° at ff_hot the lowest (first attempt).
- **A load-following tail cost the 2.5 mA margin (second attempt).** A copy of 1/62 of the pass current into the EA tail, over a fixed 10 µA, gave 52 to 55° at no load at ff_hot, but 29 to 30° at the PGATE probe at 2.5 mA. The 52 µA tail left only 24 µA in the folded branches, and the cascode-node pole that Cc works into fell with them. A smaller copy (12 µA fixed and 1/167 of the pass current) gave 49° at no load and 47° at 2.5 mA, but an uncapped copy drew milliamperes into the tail during Newton iterations, so the operating point at 2.5 mA took 6,544 iterations instead of 1,053.
- **Third attempt.** The same copy capped near 20 µA by a limiter on the buffer bias beside it. No-load margin 45.5° at ff_hot, 47.1° at ss_hot and 48.1° at ff_cold, loaded margins 53.6° or more, and the lowest crossover 5.18 MHz at ss_hot (loop bench, schematic). A limiter at the EA end of the long sense wire put a pole near 110 MHz on its 1 µA node and cost 3°, and one in series with the copy's source kept the margin but brought back the slow operating point.
- **VOUT overshot 25 to 84% at enable (ff_hot, code 00000).** The tail was biased before the sinks and VCP settled slowly, so the NMOS side pulled EAOUT down alone. The tail gate is now filtered and VCP is held at VSS while disabled.
- **Holding VCP low drew 35 µA from VIN while disabled.** The current ran through the VCP diode. A PMOS switch now sits in series with the diode.

Minimum load. The 140 µA sink XMB was 27% of the quiescent current. The figures below are the loop bench at code 00000 (the worst code for the no-load margin) on the schematic, with the new reference branch in place, against 46.0° at no load (ff_hot), 55.2° loaded (ss_hot) and 5.38 MHz at 0.5 mA (ss_hot) before any change.

- **The load copy ran in triode.** XMS had 0.13 V across it at tt against 0.15 V of V_dsat, held there by the limiter on the buffer bias, so the copy read 0.29 of its width ratio at 2.5 mA and 0.75 at 0.5 mA (DC sweep of the copy, tt). The copy is now one 5 µm finger of the 250 µm pass device, and its limiter takes its gate from a second diode under the buffer's bias diode, about 2.3 V below VIN, so the copy keeps 0.4 to 0.9 V across it below the cap.
- **Halving XMB with a larger Cc (first attempt).** 70 µA and Cc 1.15 pF raised the no-load margin to 47.7° at ff_hot, but the PGATE probe at 2.5 mA fell to 43.2° at ss_hot and the crossover at 0.5 mA to 4.38 MHz. The larger Cc lifts the inner loop at full load toward the cascode-node pole.
- **Halving XMB with a larger share of the load copy (second attempt).** With Cc as before, a saturated copy of 1/50 or 1/25 raises the tail at 0.5 mA, but the no-load margin read 38 to 43° at ff_hot and ss_hot. Filtering the copy's gate (about 0.4 MHz) gave 57 to 60° loaded but only 41 to 45° at no load, so the copy's fast path through the tail adds phase at no load.
- **XMB at 100 µA (third attempt, kept).** The input pair at W/L 3.7 (28 µm by 7.5 µm, was 30 by 7) lowers the no-load crossover, and the folded sinks at 60 µA (were 50) keep the cascode-node pole while the copy raises the tail under load. No-load margin 45.4° at ff_hot and 47.4° at ss_hot and ff_cold, loaded margins 52.5° or more (ss_cold), crossover 5.12 MHz at ss_hot, at all three codes (loop bench, every corner, schematic, commit 8f1f152). The quiescent current at tt fell from 515.9 to 495.6 µA (power bench, schematic), short of the 450 µA aim, because the sinks took back 20 of the 40 µA. The sinks at 50 µA saved the other 20 µA but left 52.1° at 2.5 mA at ff_cold, and a smaller EAOUT pad raised the no-load margin by 2 to 3° for 1.5° of loaded margin.
- **The amplifier's offset is above its budget.** FB - V_REF spreads with sigma 2.96 mV at ss_cold and 1 mA (accuracy bench, 6 samples, schematic), about 0.44% of 2.0 V for 3 sigma against the 0.3% share of the accuracy budget. The amplifier before these changes read 3.77 mV on the same bench, so the larger sinks did not raise it. accuracy itself is met with 0.51% worst.

## Core bench

- **The core bench took about 110 s a run on the extracted core.** Its DC sweep of the codes fell back on gmin stepping at 28 of 32 points, with the 303 shorted dummies and the extracted resistor model. Abrupt bits were not the cause, since smooth ones changed nothing. The codes are now walked in a transient, with one 10 Hz pole in each ideal amplifier so that both loops cross near 1 MHz, and a run takes about 25 s.
- **The transient core bench first read code 00001 0.09% short.** The mirror input settles with C/gm of about 0.3 µs at 17 µA, and each code was held 1 µs. It is held 2 µs.
- **With ideal sources at full gain and no pole, the transient stopped with a timestep too small** at the first carry, on a drain node of the extracted core.
- **The transient core bench read accuracy_core two to three times higher than the DC sweep, worst at code 01111.** The code bits were behavioural sources built on floor(), whose edges are not breakpoints, so the time step before a carry often spanned the edge and the reading 20 ns before it was interpolated across the change (at tt, sample 2, code 01111 read 0.069% with a 2 us hold and 0.171% with a 6 us hold, against 0.100% a microsecond earlier in both). The bits are now pulse sources, whose edges are breakpoints, and the error now moves smoothly with the code (same sample: 0.092 to 0.100% for codes 0 to 15, 0.125 to 0.127% for 16 to 31). The accuracy bench of the regulator had the same sources and now has pulse sources too. There the reading is a 100 ns average with 50 ns steps, and the change moved its worst figure at tt by less than 0.001%.

## Level shifters and enable

- **EN_H rose to 3.5 V while VIN ramped with VCCD at 0 V.** The detector node lagged VIN because the weak pull-up is below threshold at low VIN. A 4 µm by 4 µm PMOS gate capacitor from that node to VIN lifts it with VIN, which holds EN_H at 6 mV.
- **The first VCCD detector drew 1.8 µA at ff_cold and 5.5 V.** Three 20 µm PMOS in series were not weak enough. Eight in series bring it to 0.89 µA.

- **With VIN up before VCCD the level shifters drew 3.8 mA.** With both pull-downs off, the symmetric latch rose to its metastable point and every output inverter conducted. A PMOS gate capacitor from NB to VIN and a MIM capacitor from N to VSS tip the latch to OUT low at power-up.
- **The tipped latch still drew 0.32 mA.** Node N floated near 1 V, which left the OUTB inverter half on. Weak cross-coupled NMOS keepers now hold the low node at VSS, and the VIN current with VCCD absent is 14 nA.

- **The RDY detector had 5% of margin at ff, high R, -40 °C, 5.5 V.** Its pull-up of three 20 µm devices carried 2.38 µA there against about 2.5 µA that XOKN could sink. The pull-up now has four devices and XOKN is 5 µm wide, so RDY trips near a fifth of the sink current instead of a half.

## Start-up

- **The kick released at about half the unit current.** The release was a fixed weak pull-up against a sink that follows 1/R, so its point moved with the corner, and PBIAS then settled open loop for two time constants (19.4 µs at ss_hot, code 00000, on the extracted core). The kick now stops when a unit copy passes 0.75 of a tenth-scale copy of the string current, which both follow the reference, and holds with 0.35 of it. At 0.65 it released at 0.51 to 0.86 of the final unit current and start-up took up to 15.8 µs (ss_hot, VIN ramp, code 11111).
- **A gate capacitor to VIN that held the detector node high let the release run late.** The node took about 1 µs to fall through the inverter threshold, the unit current reached 1.4 times its final value, and VOUT overshot 10.7% at ss_hot. The node now rests low with both currents at zero, so the kick starts without a pull-up and the node carries only small devices.
- **Mirror ratios across model bins were not ratios of current.** PMOS copies of 1.6 and 2 µm against a 4 µm diode gave 0.52 and 0.60 of the copy for 0.4 and 0.5, and NMOS sinks of W = 9 and 20 µm at L = 1 µm carried 1.7 times the ratio. sky130 picks a model bin by the total width. The copies now count equal devices, and the follower is ten 2 µm devices so that its tenth copy shares its bin.
- **Two sizes fell in model bins that the 125 °C cards reject.** An NMOS of 6 µm at L = 8 µm and a 20 µm follower of 2 µm fingers at L = 0.5 µm stop ngspice with a negative Pclm. The switched part of the copy is eight 2 µm devices.
- **Sinks in triode loaded the detector node with about 150 fF.** At ff_cold the unit current ran 30% past the threshold before the node tripped, and VOUT peaked 5.2% over target at code 11111. The sinks are 1 µm long.
- **The release toggled three times in 25 ns at tt.** The falling edge of the first inverter's output coupled back into the detector node just past its threshold. The hysteresis switch now opens on that output, a stage ahead of the kick.
- **A copy that could not starve held the kick on for good.** On a VIN ramp at ss with low R and C, 125 °C, the kick pulled PBIAS down to the follower's source, the servo drove FGATE high against the starved follower, and the string current copy, whose drain had room to spare, read 1.5 times the string current. The kick never released and VOUT settled 18% high at code 00000. The servo bench's operating point at ss_hot found the same state (follower V_DS 1.5 mV, no loop-gain crossing at trim 0000). The copy's diode now has the W/L of a unit stack, so its drain sits one unit V_SG below VIN like the follower's and starves with it. As four devices in series its gate capacitance delayed the copy, and the kick released at a third of the unit current, so it is one device of the same W/L.
- **The lift outran the servo at ff_hot.** A 1 µm long lift held VTOP at 1.8 V during the kick, so the string current copy ran 1.5 times high, the kick released with the units 25% over, and VOUT peaked 12% over target at code 11111. The lift is 8 µm long, and the servo takes FGATE over as soon as it is biased.
- **From EN at code 11111 the hot corners overshoot and then dip before they settle (not mended).** At ss with low R and C, 125 °C and 4.5 V, VOUT rises to 3.606 V (+1.8%) 0.5 µs after RDY, falls to 3.456 V (-2.6%) 0.5 µs later, and creeps into the 1% band over the next 2.5 µs and to within 0.3% by 11.75 µs, while FB follows the amplifier's soft-started reference without overshoot. I_R1·R1 therefore overshoots and then undershoots its final value: the reference current, kicked up by the start-up and released at 0.91 of the unit current, is still settling through the servo loop when the amplifier lets VOUT up. The same start-up reads +1.43% at ff_hot and +0.91% at fs, 125 °C (make corners, doc/corners.md), and +1.33% at ff_hot with the buffer's former 110 µA source, so the buffer is not its cause. The rows are met (startup_peak 5%, startup 20 µs). The start-ups from EN at code 00000 and from the bench's 10 µs VIN ramp do not overshoot, while a 1 ms VIN ramp overshoots at both codes and a 1 µs ramp at code 11111 (next note). A mend would hold RDY, or the amplifier's soft start, until the reference current has settled.
- **A VIN ramp with EN high overshoots (not mended).** On a 1 ms ramp at tt, code 11111, VOUT follows VIN up and peaks at 3.603 V (+1.62% over its settled 3.5455 V) as VIN passes 3.90 V, then settles within 10 µs, before VIN reaches its range. FB sits within 0.3 mV of its settled value at the peak, so the excess is in I_R1·R1: I_R1 runs 2.5% high while VIN is below its range. Which part of the reference branch carries the error at that VIN was not read. On a 1 µs ramp at ff_hot, code 11111, FB is still at 1.07 V on the soft start when VOUT peaks 1.21% high, as in the start-up from EN above. The figures come from runs by hand of the function bench's deck with only its ramp changed (datasheet, Operation). No requirement limits start-up overshoot; a mend would hold RDY until VIN is near its range and I_R1 has settled.

## Benches and measurements

- **A `foreach` loop wrote its raw file as `tian_`.** ngspice reads `$case.raw` as one variable name. The name is written `tian_{$case}.raw`.
- **Comparisons in `let` were read as file redirection.** ngspice takes `<` and `>` in a `let` as redirection, so a regulation check silently compared nothing. The benches use `lt` and `gt`.
- **The enable bench read 1.8 µA of disabled current.** The pwl() of a B source extends its last segment, so EN ramped to -2 kV and leaked through the EN level shifter. Every pwl() now ends on a flat point, and the current reads 0.34 µA at tt.
- **The no-load loop cases ran at 0.5 mA.** ngspice compares `$load = 0ma` as numbers and reads both 0ma and 0p5ma as 0, so the no-load case took the 0.5 mA setting. The loads are now looped as numbers in µA, and the file labels are quoted, because `set load = 0p5ma` stores the number 0 as well.
- **`{vccd}` inside `.control` was not a number.** Control lines are not parameter-expanded. The benches take the level through `.csparam`.

- **The psrr bench at ss_hot reported VOUT out of regulation (3.44 V at code 11111) once the core was extracted.** With KLU, Newton, gmin stepping and source stepping all failed there, and ngspice's transient fallback ran its default 10 µs, shorter than the start-up. The configurations now give the fallback 40 µs (spice.init), and the same bench reads 3.548 V and 28.3 dB. The fallback also ran at ss_hot in burst, codestep, staircase and one accuracy sample. codestep had read 1.608 µs from that unsettled start and now reads 1.475 µs.
- **The layout fault's build failed in CI.** Its build also remade the stripped core netlist, and signoff extract refuses a layout that does not match its schematic, so the build itself failed, which is no catch. The build makes the GDS only, and LVS catches the fault.
- **The buffer bench stopped with a timestep too small when the buffer's source was weak.** Its EAOUT servo read the pass current through a current-controlled source at once. It now reads it through 1 ns, which leaves the held servo unchanged, and the bench runs with the planted fault at every corner.
- **The servo bench gave no value at any crossing once the crossings simulated the extracted core.** Its headroom print names each device of the reference branch by its schematic path, and ngspice prints a device that the netlist does not hold with its inner dots turned into underscores (xcore.xm0_1_xd), which matched no headroom group. The groups now take either separator, and such devices are listed apart as not in the netlist, so the headroom of the core's own devices is printed on schematic runs only.
- **signoff voided servo_stability at all 12 crossings because one crossing gave no value.** tools/corners_table.py now reads the figure that the post of each other crossing printed, and says so under the table.

## Drawn core

- **psdm spacing of 0.35 µm inside the PMOS unit.** The implants of the last strip and of the cascode above it were drawn apart, under the 0.38 µm rule. One psdm now covers the whole stack and cascode.
- **Off-grid vertices in the trim tree.** The tree rows were spaced by dividing the strip height by eight. Every coordinate is now rounded to the 5 nm grid, and the rows to 0.1 µm.
- **met3 pads under the minimum area.** A 0.4 µm via pad with no wire on it has 0.16 µm², under 0.24 µm². The met3 and met4 pads are 0.5 µm.
- **Seven mirror drains open in LVS.** The x1 and x2 buses stopped at the end of the cascode row, short of the level-2 fingers beyond it. They now run the full width of the mirror.
- **Overlapping tap strips under the tree.** Column taps drawn over the bottom strip doubled their contacts. They now abut it and are joined by li.

These come from the second drawing.

- **PSRR fell to 28 dB with the first drawing.** Each unit drain ran in met3 over the gate plates of the units below it, and PBIAS took 163 fF from the drains (see Matching). The drains now leave in a channel of their own over a met1 VSS shield, and the bias lines run beside VIN. The psrr bench reads 40.5 dB and 0.163 µA/V at ss_hot with the drawn core (commit 0589047).
- **The first arrangement of the second drawing left PBIAS beside VSS.** The drain channel with its VSS shield sat right next to the gate plates, and PBIAS took 74 fF to VSS and 24 fF to the drains. The n-tap strip now stands between the channel and the plates, with a VIN line between PCAS and the next channel, which gave 47 fF to VSS and 27 fF to the drains. Most of what is left to VSS is metal over the n-well, which Magic counts to the substrate.
- **I_R1/I_R0 read 0.013 to 0.018% high on the extraction with resistance.** M0's drain was tied to a second contact on its own gate plate, so I_R0 reached the PBIAS line through the gate poly and raised the M0 gates above the unit gates. The drain now goes to the PBIAS line in metal, and the ratio moves by -0.001 to +0.006% (make core-rc).
- **via2 longer than 0.2 µm at the tap lines.** The force tree lands on a tap line with two cuts and the sense tree with one, at the same point, and the cuts merged. Both trees now draw the same via there.
- **The force tree's nets read 34 to 36 Ω between switch terminals.** Its outputs climbed to met4 and came back down at the next level, six via layers between two switches. They stay on met2 now, with four cuts onto the contact rows, and read 29 to 30 Ω (extraction with resistance). That is still more than a few ohms, and about 1 mV at 10 µA over the whole path.
- **The operating point of the core bench failed on the extraction with resistance.** After the force tree outputs moved to met2, gmin stepping and source stepping both gave up on the 30,000-resistor netlist, with ngspice's trouble at an M0 body node, and the transient fallback stopped with a timestep too small. The previous version had converged only through dynamic gmin stepping. The bench now sets starting values for the two loops and the bias (the bias relative to VIN), and the same netlist converges by plain Newton.
- **The stripped-netlist step refuses the extraction with resistance.** Magic splits VIN and VSS into pieces there, so no dummy has all its terminals on one net. make core-rc compares Magic's own netlists, dummies kept, with resistance and without.
- **npc 0.095 µm from the contacts of the upper resistor heads (licon.15, 376 places).** The upper head of res_unit drew its licon slots 0.08 µm toward the strip end, so they ended at the poly edge. Both heads now follow the kit's cell, with the slots against the body and 0.08 µm inside the poly, and npc encloses them by 0.175 µm. The kit's KLayout deck in sign-off has no such rule, and Magic's rules did not report it; a rule check outside sign-off did (README, Known issues).
- **hvi ending at the tap strips of the band and the mirror (diff/tap.22, 5 places).** The strips and the hvi over them both ended at the right end of the bands. The hvi now ends 1 µm past them, as on the left. Found and checked as the note above.

## Operating point

- **Plain Newton cannot find the operating point of the enabled regulator.** From ngspice's zero start every high-gain loop cycles on its own, with the rest of the circuit ideal. The servo with PBIAS held and an ideal string still cycles after 1,000 iterations at PBIAS 2.0, 2.33 and 2.6 V, and so does its two-stage op amp alone in unity feedback, while a five-transistor OTA of the same devices in unity feedback converges in 13. The left folded branch of ldo_ea on ideal bias cycles through six iterates with X1 at -144 V and Y1 at 31 kV, and ldo_core alone with its ports held needs 224 iterations (22 with one device for each mirror finger). At a high-gain node the iterate has cut off one device while the transistor source facing it stays saturated, so only its output conductance and gmin remain and the Newton step is hundreds of volts. With ideal current sources in place of the PBIAS sources of the servo, the sink of the folded branch or the units feeding nin, each converges in 9 to 62 iterations. The loops are correct as drawn, and only a lower gain would remove the stepping (schematic blocks, tt, commit da6d5e5, plain Newton with gmin and source stepping off).
- **Dynamic gmin stepping spends most of its iterations at two steps.** At tt, code 11111 and no load, about 470 iterations go between 2e-7 and 1e-7 S, where the weak RDY pull-up releases the holds on EAOUT and PGATE and the regulation loop closes, and about 330 between 3e-8 and 2e-8 S, where the servo leaves saturation. Until then gmin drains the inner nodes of the 1 µA PMOS stacks, which sit near VIN. At 1e-7 S the bottom device of an M0 stack carries 1.9 µA of the 5.3 µA in its top device (schematic core), PBIAS sits at 0.62 V, and the follower in triode clips VTOP at PBIAS (power deck with gshunt swept, extracted core, commit 438dfc6).
- **We count iterations over 55 operating points, because a single count says little.** They are the decks of the power and psrr benches and of the loop bench at codes 00000, 10000 and 11111 and loads 0, 0.5 and 2.5 mA, at all five corners, each solved alone with the benches' options (extracted core, schematic blocks). A change that leaves the operating point alone still moves single counts by up to seven times either way. At commit da6d5e5 they took 110,351 iterations, ten needed true gmin stepping after dynamic stepping failed, and four fell back on ngspice's transient.
- **At ss_cold the level shifters switched the whole regulator on in one gmin step.** Their latch PMOS (0.42 µm by 4 µm) could not lift the high node past the output inverters while gmin loaded it, so EN_H and every code and trim bit stayed low down to 3e-6 S and then flipped together. With no load the operating point took 2,600 to 4,000 iterations, and at code 00000 and 0.5 mA it fell back on the transient. The PMOS are now 2 µm long, and the 55 operating points take 97,770 iterations (1,460 to 1,710 at ss_cold with no load, commit 438dfc6). The level row reads 5.58 ns against 8.80 ns, the pull-downs keep about ten times the strength needed, and the staircase and enable rows and the loop figures at ss_hot, ff_hot and ff_cold are unchanged or better.
- **The ideal load sink pulls VOUT below VSS on the way to the operating point.** While RDY holds PGATE at VIN the pass device is off, and 2.5 mA from an ideal source puts VOUT at -0.9 V on the substrate diodes. All four transient fallbacks left are at 2.5 mA. A sink that fades to zero below 0.5 V, the same at the operating point and in AC, leaves no fallback and 78,152 iterations with the shifter change. The benches still use the ideal sink.
- **A self-biased PMOS cascode in ldo_ea did not help the regulator.** With VCP taken one I·R (13 kΩ) below D1 from the left branch itself, in place of its own diode, ldo_ea alone with its ports at the operating point converges in 14 iterations and at 75 of 81 bias points around it, against 35. The 55 operating points took 102,920 iterations with four fallbacks, and the crossover at ss_hot fell from 5.03 to 4.87 MHz, so the change was not kept.
- **An output clamp on the servo did not help either.** Two diode-connected NMOS from FGATE to VTOP kept the follower out of deep triode while the servo was saturated, and leaked at most 0.12 nA at the operating point. The 55 operating points took 104,422 iterations with four fallbacks.
- **Input pairs with their bodies at VIN were worse.** The servo's op amp alone in unity feedback then converged (710 iterations), but the power, loop and psrr decks at tt, ss_hot and ff_cold took 19,515 iterations against 17,606. Ideal sources in place of the weak pull-up stacks (VCCD detector, start-up and OK) gave 125,399 over the 55 points, and an ideal or stronger RDY pull-up did not help. Disabled, the operating point takes 37 iterations.
- **The loop bench solved 54 operating points for 18 cases.** Each AC run solves its own, and a separate op came first for the regulation check. The bench now keeps the operating point of each AC run (keepopinfo) and reads the check there, 36 in all.
- **The extracted core doubled the operating point of the regulator.** Of its 835 devices, 303 are dummies with every terminal on VIN or VSS, which carry no current and add no capacitance between nets but cost a model evaluation at every iteration. The regulator now simulates Magic's netlist without them (tools/strip_dummies.py, make build/sim/ldo_core.spice), which signoff holds against the schematic and Magic's capacitance. At tt, code 11111, the operating point takes 8.2 s against 13.2 s with the dummies and 8.5 s with the schematic core.
- **The sparse solver spent a quarter of each transient factoring.** The benches now use KLU (spice.options in each configuration), which gives the same figures (loop bench at tt identical to the last digit) in about two thirds of the time. KLU breaks .noise, and no bench runs .noise.

## Model

Figures here are from the model bench (`signoff sim signoff/ldo.toml model`) on the schematic netlists, code 11111, unless a line says otherwise. The undershoot error is that of the model against the transistors at the same corner.

- **The first model read the burst 7 to 9% low (14.64 mV against 15.79 mV at tt, 9.63 mV against 10.56 mV at ff_cold).** Two block fits were off. The pass device's square law, fitted through gm at 0.5 and 2.5 mA, read 5.54 mS against 5.88 mS and 10.96 mS against 10.31 mS (tt, VOUT 3.55 V), because gm of the 0.5 µm device grows only as I^0.41. The model's follower had a gain of one against 0.972. A square law with mobility reduction, fitted to the current and gm at both loads, now meets all four within 1%, and the buffer's source has its output conductance. The undershoot then read 14.41 mV, so the shortfall lay elsewhere.
- **FB rose about 1.2 mV above β times the VOUT dip by the end of the load ramp, and the model's FB did not.** The input device of ldo_ea has its gate on FB and its source on the tail node, which follows FB by half and rises with the tail's copy of the pass current, 19.5 mV over the burst at tt. Its 0.39 pF of gate capacitance carried that rise into FB and took part of the error away from the amplifier. The model now puts the gate capacitance between FB and a tail node that follows FB and the pass current, each read from the amplifier bench (AC into the tail node, and the tail node at both loads). At tt the undershoot rose to 14.70 mV, 6.8% low.
- **The model's PGATE led the transistors' by about 1 mV early in the load ramp.** The buffer's step response settles 87% in 0.4 ns and the rest in 4.5 ns (tt, 10 mV step). PGATE kicks the gate of the 220 µm source through its drain capacitance, and the bias diode restores it, so the source current lags every move of PGATE. The model now carries that kick with its own time constant, fitted from the slow tail of the step, and takes C_PGATE from the slew with the kick's share of the current. At tt the error fell to 6.2%. The model still reads low at every corner (4 to 8%), and its EAOUT still moves about 2% more than the transistors' in the first 30 ns of the ramp.
- **The amplifier bench found a false operating point at ss_hot.** With the loop closed at DC through the whole amplifier gain, the transient's operating point settled with VOUT below VSS, and at 2.5 mA the AC runs read 39 mA in the pass device. The operating point of ldo_ea alone is known to be hard (Operating point, above). The bench now holds VOUT with a source and sets EAOUT and FB with two bounded servos behind chokes and holds, starts from a nodeset, and changes nothing but AC source magnitudes between runs. An operating point searched again after any other alteration (a shorting capacitor switched out, FB stepped 0.3 V) failed at tt or ss_hot, so EAOUT is never shorted: gm and the Cc path come from the voltage at EAOUT over its impedance.
- **The amplifier bench ran at 47 µA too little load.** A brace expression inside a B source is expanded without parentheses, so `1000 * {iload + ir1}` read as 1000 x iload plus ir1. The product is now written inside the braces.
- **The model's own operating point put VOUT at 1.7e11 V.** The pass device's channel-length factor 1 + λ·V_SD turned negative for VOUT above VIN during Newton's first steps. The factor now takes a smooth positive V_SD.
- **The tail current could not be read from the saturated amplifier at every corner.** Stepping FB 0.3 V either way failed at tt and 2.5 mA, both in a transient and in the operating points searched after the step, and a DC sweep of the step took 30 s at ss_hot. The tail only limits the amplifier's slew, and a tail 25% larger or smaller moved neither figure (undershoot by 0.005 mV, settling not at all, tt). The model takes the tail as drawn (1.2 times the bias current) plus the measured copy of the pass current, scaled so that gm is exact at both loads.
- **The first long burst pattern could not be read.** Over a record of 12 ms, ngspice wrote 944 breakpoints twice at the same time, and the settling measurement refuses a time axis that does not rise. The records keep the later point of each pair (make bursts), and still fail on a time that runs backwards. The same record also ended a hair before its stop time, so that the last window did not fit, and every record now runs 10 ns past its last window.
- **At ss_hot a code change 4 µs ahead of the load step had not settled.** VOUT still moved 0.22 mV in the last microsecond after a fall from 11100 to 00000, against 0.2 mV allowed, and the undershoot's reference level would have drifted with it, so the run failed. The code now changes 5 µs ahead of its step (Verilog-A model, Write-burst patterns).

- **The model bench could not fit the buffer with its source at a tenth.** Its fit takes the small step as a fast pole plus the slow tail of the source's kicked gate, and with a weak source the step is one slower pole, which the fit refused as a tail of 101%. The bench now takes such a step as one pole with no kick, and at tt with the planted fault it fits 11.2 µA of source current.
- **The model's core bench stepped the code with a behavioural source whose edges were not breakpoints.** A 20 ns time step spanned each 5 ns edge (2.9856 to 3.0056 µs), so the mirror lag was fitted to an edge blurred by up to one step. The code is now a pulse source.

- **A card fitted at code 11111 alone read the burst at 00000 15.7% low at tt.** The model of commit 9ee2f2a, on the 11111 values of the tt card, read 12.62 mV against the transistors' 14.98 mV, and 6.1% low at 11111. The pass device's law was fitted at V_SD 1.45 V, and its channel-length term (λ 0.30/V at tt) carried to the 3.0 V of code 00000 put the current factor at 1.91 against 1.44 and gm about 15% high. Fitted at 00000 itself, k_pass is 9.31 mA/V² against 11.65 and θ 0.47 against 0.66 (tt). A single law with a threshold that falls with V_SD still missed gm by 2% and gds by up to 20% at the four points. The block benches now run at both burst codes and the model interpolates their parameters in V_OUT. At tt the error at 00000 fell to 5.2% (model bench, schematic netlists, commit e01bb7d).
- **The model's code step settled 4 to 9% late, latest going down.** Its mirror lag was one square-law lag started at the code edge. The core's mirror current starts 20 to 40 ns after the edge (the steering switches and unit drains) and then settles faster than one lag would, and its time constant falls with the current as I^-0.6, not I^-0.5. Fitted with a square-law exponent, the mirror current crossed 1% of its step at 704 and 952 ns against 604 and 812 ns (tt). The lag now has a switch lag of its own and a free exponent, fitted over both edges, and crosses at 564 and 832 ns. The code step now settles within 2.1% of the transistors at every corner.
- **The model's start-up from EN stopped on a time step too small at 5 µs.** The amplifier's pole, now interpolated with the code, divided the ddt of its node, and OpenVAF then solves that derivative as an implicit equation, whose unknown decayed into solver noise long after the start-up. The pole multiplies the node's conductance instead.
- **The amplifier's output impedance fit missed by 25% at ff_cold, code 00000, 2.5 mA.** The reweighted first-order fit stopped after eight passes, and with the pole near 20 kHz, low in its band, it had not converged. The fit now runs until 1/pole settles.
- **The model bench gave no value at three of the five corners of a CI run, tt among them.** The reweighted fit of the amplifier's output impedance at code 00000 and 0.5 mA settled on 352 kΩ with a pole at 1.8 MHz, which misses the data by 85% rms, while 65 MΩ and 9.3 kHz miss it by a tenth: with the pole a decade into a band of four and a half decades, and a zero near the top of the band, the passes converge to a point that is not the least relative error. The fit now also searches the pole over a grid across the band, with the best gain for each pole, and keeps the better of the two (tests/test_fit.py).
- **Once the fit gave values again, the model read the burst 16.1% low at tt, code 00000 (model bench, extracted core, schematic blocks).** The transistors' VOUT fell 13.8 mV in the first 20 ns of the load ramp and went on to 22.8 mV, the model's flattened at 20 mV. The amplifier's tail node rose 52 mV of its 102 mV in the first 40 ns: the tail's copy of the pass current grows about as fast as the pass current at 0.5 mA (1.05 times its share of the whole at tt, 1.18 at ff_cold) and its limiter has flattened it to a fifth of that by 2.5 mA, while the model coupled the tail node into FB on the chord between the two loads. With VOUT held, the copy also closes a loop through PGATE and the pass device back into EAOUT (loop gain 0.69 at tt, 0.5 mA, above 1 at ss_cold and ff_cold), which made the amplifier bench's output impedance negative there. Three attempts were not kept: a power law for the copy and the log of the tail current for the tail node, on the impedance as read (tt 12.1%, no value at ss_cold and ff_cold); a choke in the copy's path on the amplifier bench (tt 26%); and the impedance with the copy's loop taken out, a tail-to-EAOUT gain, and a copy law through the two currents alone (tt 18.2%, ss_cold 16.2%, ff_cold 16.5%). The model now takes the loop out of the impedance, puts it back as tail_gain, and takes the copy as the line through its current and small-signal slope at 0.5 mA, read from the impedance run; a law that also bent through the copy at 2.5 mA read 15 to 16% low at tt, ss_cold and ff_cold, because over the 100 ns of a load step the copy follows its slope and the limiter acts later. make cards then reads 3.7 to 11.4% over the five corners, worst at tt, code 11111, where the model now reads 11.4% high (model bench, extracted core, schematic blocks). The price is the settling after a load edge: the model's copy keeps its 0.5 mA slope up to 2.5 mA, where the transistors' has flattened, and the model now settles to 0.1% in 0.35 to 0.44 µs at tt against the transistors' 0.18 to 0.37 µs, with a slow tail (doc/model.md, Write-burst patterns). A copy law that flattens in the model as the limiter does over a load step, and not at DC alone, is the next step.
- **The model sat half on with VCCD absent, pulled VOUT below VSS, and followed VIN up to 5 V on a VIN ramp.** Its pins were read against VCCD/2, which is 0 V with VCCD absent. The minimum load had no compliance, so at half enable it sank half its current against the discharge switch. On a VIN ramp the saturated loop left the pass device on. The enable now needs VCCD above the detector's 1.0 V and VIN above 4.0 V, where the reference branch conducts, and both sinks fade out below 0.2 V of drain voltage (tests/test_model_states.py).
- **The write-burst pattern at ss_hot stopped on a time step too small at 2.047 ms, at a code change from 10000 to 11101.** The ripple path was first a node holding the ripple current scaled up to volts, whose ddt carried VIN with a coefficient of 7e-8. The same step alone ran, and the pattern ran with the ripple set to zero. The node now holds VIN high-passed at the ripple's pole, in volts, with unit coefficients in its ddt, and the pattern runs.
- **The model read PSRR 74 dB against 35.4 dB at tt.** At 100 kHz the transistors' rejection is set by the ripple of I_R1 (0.35 µA/V at tt, 4.5 V, code 11111, so 17.5 mV/V at VOUT), and the model had no path from VIN to I_R1. The core bench now measures the core's own ripple path (its servo ideal), a capacitance of 68 to 76 fF with a pole at 0.34 to 0.68 MHz at code 00000, and the model scales it with the units steered into the mirror. The model then reads 41.6 to 45.6 dB. A bench of the reference path with the real servo and FB held showed a response with more than one pole (its phase past -200° at 316 kHz), which a first-order term cannot carry, so the servo's share stays out of the model.

## Crossed corners

- **The servo lost its follower headroom at ss with low R and C, 125 °C and VIN 4.5 V.** Low R raises I_R0 = V_REF/R_tap to about 11.5 µA, and at ss and 125 °C the M0 diode (ten stacks of four 2 µm by 20 µm PMOS) then needs V_SG of about 3.15 V, so PBIAS sits near 1.35 V. The servo follower between PBIAS and VTOP had 9 mV across it at trim 0000 (VTOP 1.33 V, FGATE at VIN, VTAP 1.135 V against V_REF) and 89 mV at trim 1000, so the servo loop opened at trim 0000 (loop gain below -100 dB) and PSRR at trim 1000 fell to 17.2 dB, with the follower in triode passing the ripple of PBIAS on to I_R0 (corners run of make corners, extracted core). Every locked corner and every other crossing has the headroom. The mend forces I_R0 into the selected tap through a second switch tree while the first senses it, widens the follower to ten 2 µm by 0.5 µm devices and the units to 2.3 µm, hangs PCAS from a unit replica diode, and makes XUCK a closed switch. At this crossing the servo follower now keeps +0.125 V above its V_dsat at trim 0000, +0.234 V at 1000 and +0.317 V at 1111, and every other device of the reference branch at least +0.33 V (servo bench of corners/crossings.toml at ss_lowrc_hot, commit 0cf6d62; the core's own devices printed on its schematic, the follower and the bias devices the same on its extraction). make corners then meets every row at all 12 crossings, with servo_stability 66.4° and psrr 40.1 dB there (doc/corners.md).
- **The quiescent current read 627.8 µA, then 604.2 µA, at ss with low R and C, -40 °C and 4.5 V.** Low R raises every current that a resistor sets (I_R0, and with it the DAC, the mirror, I_R1 and every bias copy), about 22% above tt. The specification gives its 600 µA limit at tt and 5 V, but the crossings hold the same row, and 604.2 µA missed it (make corners, commit 41355ab: EA 186.9 µA, pass device 182.5 µA with I_R1 and the minimum load, buffer 145.6 µA, core 71.2 µA, from a copy of the power bench with a 0 V source in the VIN lead of each block). The buffer's source now carries 70 µA instead of 110 µA: its PGATE pole falls from about 300 to 272 MHz at ss_cold and 212 MHz at ff_hot (limit 100), the loop margins move by less than 0.5° (ff_hot and ss_hot), and the burst stays at 26.1 mV at ss_hot. The crossing then reads 555.8 µA and tt 456.4 µA (schematic blocks, extracted core).

