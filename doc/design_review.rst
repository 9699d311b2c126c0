Design review
=============

The plan was reviewed before any design work by reading alone, against the specification and its limits. Every fault below was shown with a concrete case and the plan was changed before the circuits were drawn. A second reading of the plan added the cases E1 and E2, the review of the first circuits added E3, and the review of the drawn core and the model added L1 to L5. The review of the first drawn release, by four readings each with runs of its own, added R1 to R10, and a reading of the revised plan added P1 to P5. No limit of the specification was eased for any of them.

.. list-table::
   :header-rows: 1
   :widths: 5 30 10 30 25

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - DR1
     - A servo Miller capacitor from VTAP to PBIAS cannot split the poles, because gm_M0·R_tap is only 2 to 9. Its right-half-plane zero lands below the servo crossover and the margin falls under 5° at tt and ss_cold.
     - Blocks servo_stability
     - The servo is a two-stage Miller op amp of its own with a PMOS input pair, driving an NMOS follower into the string. PBIAS is outside the servo loop.
     - servo bench: Tian probe on VTAP at the op amp input, trims 0000, 1000 and 1111, every corner, and a 10 mV VREF step that must ring down.
   * - DR2
     - The same capacitor carried VIN ripple into the tap, and every DAC unit followed it. PSRR was 11 to 17 dB at 100 kHz.
     - Blocks psrr
     - PBIAS, PCAS and every PMOS current-source gate are referred to VIN only. Their wire loads are shielded with VIN.
     - psrr bench: codes 11111 and 00000 and the ripple of I_R1 per volt of VIN.
   * - DR3
     - The inner loop through Cc (VOUT, cascode, EAOUT, buffer, PGATE, pass device) crossed far above the PGATE and cascode poles at 2.5 mA and oscillated near 25 to 65 MHz.
     - Blocks stability and burst
     - PGATE pole of 100 MHz or more, cascode gm about ten times gm1, and a pad capacitor on EAOUT to VIN that holds Cc/C_EAOUT between 1 and 5.
     - loop bench: probe at PGATE as well as VFB, margin at every 0 dB crossing, gain margin, no-load margin. burst bench: ringing above 10 MHz.
   * - DR4
     - A probe at the VOUT end of R1 left C_ff closed and measured 1/(s·R1·C_ff), about 90° on every case.
     - Blocks stability, flat_loop and crossover
     - VFB, the common top of R1 and C_ff, is a port of ldo_core and ldo_ea. The loop bench opens VFB and PGATE and places the leaf cells itself.
     - tests/test_bench_netlists.py holds the loop bench equal to spice/ldo.spice apart from the probes. ``make dr4`` reruns the loop at tt with C_ff doubled and with Cc halved. Against 6.64 to 8.76 MHz at VFB (0.5 and 2.5 mA, three codes, the loop bench at tt on the same tree), doubling C_ff gave 7.19 to 9.36 MHz (7 to 8% up, margins 62 to 66°) and halving Cc gave 10.60 to 16.02 MHz (1.6 to 1.8 times), with the margin down to 36 to 42° and 23.6° at no load. Extracted core with the other blocks on their schematics, make dr4 and the loop bench on the tree of commit 2dffec8, 2026-12-21.
   * - DR5
     - Unit mismatch at L = 4 µm was about 3% a unit, ten times the budget, which left almost no margin on accuracy.
     - Costs accuracy margin, fails accuracy_stretch
     - DAC units, M0 and the NMOS mirror are about 40 µm long, as devices in series. The start-up time counts their gate capacitance.
     - accuracy bench: I_R1/I_R0 at code 11111 printed for every sample, with a project row on its spread.
   * - DR6
     - The crossover at ss_hot fell to 0.56 to 0.67 of tt, below the 5 MHz stretch.
     - Minor (stretch row)
     - Target at tt raised to 8.5 to 9 MHz within the limits of DR3.
     - loop bench at ss_hot, both loads.
   * - DR7
     - At ss, -40 °C, VIN 5.5 V and VCCD 1.62 V the level shifter latch is 37 times stronger than its pull-down, and no locked corner holds that pair.
     - Blocks the main function at a legal supply pair
     - ldo_ls pull-downs sized for at least twice the strength needed there.
     - level bench held by the project row level at ss_cold with VIN 5.5 V.
   * - DR8
     - Unit mismatch and inner-loop gain both peak at ff and -40 °C, which no planned corner reached.
     - Costs margin that no row would show
     - The corner ff_cold is locked.
     - Every row runs at ff_cold.
   * - DR9
     - The buffer current source has only the pass device's V_SG across it at light load and ff_hot, and leaves saturation, so VOUT rises at no load.
     - Costs margin, blocks no-load regulation
     - The buffer source has a low-V_ov bias of its own.
     - power bench prints the no-load output error beside the current. function bench at every corner, loop bench no-load margin.
   * - E1
     - With EN low the EA loses its bias and EAOUT floats low, so the buffer follower conducts from VIN to VSS, and a quick re-enable turns the pass device on hard before the EA is biased.
     - Breaks the disabled-current promise of the pin table, and VOUT can jump at enable
     - ldo_ea has an enable input and pulls EAOUT to VIN while disabled.
     - enable bench: rows disabled_current (VIN current after EN falls from 2.5 mA), disabled_output and reenable_overshoot (EN low for 0.5 µs, then high).
   * - E2
     - With VCCD absent both inputs of the EN level shifter are low and its latch keeps the last state, so the regulator can stay on, or start at random when VIN rises first.
     - Breaks EN low means off
     - ldo_enable detects VCCD in the VIN domain and forces EN_H low while VCCD is absent. Every ldo_ls latch powers up to OUT low and holds its low node with weak keepers.
     - level bench: rows vccd_loss and vin_first on EN_H. enable bench: VCCD collapsing during regulation and VIN ramping with VCCD absent, held by disabled_current and disabled_output on the whole circuit. The second case also found the code level shifters drawing 3.8 mA from VIN, fixed in ldo_ls.
   * - E3
     - At every code edge both outputs of a code level shifter were high for a few ns, both switches of a steering pair conducted, and the dump switch pulled the mirror input from 1.27 to 0.64 V. VOUT fell to 1.64 V on 00000 to 11111 and from 2.75 to 1.70 V on 01111 to 10000 before it settled. code_change read only the settling time and was met.
     - Breaks the program staircase, which moves the code by one at each pulse
     - Units steered away from the mirror run into a diode near the mirror input (ndump) and not into VSS. The level-shifter outputs follow the latch node on their own side, so both are low for a few ns and each pair opens before it closes.
     - staircase bench: the code walks 00000 up to 11111 and back one step at a time at 0.5 mA, and the project row code_staircase holds the largest excursion outside each step's two settled levels to 25 mV at every corner. The codestep bench prints the same excursion for its two steps.
   * - L1
     - If signoff/ldo.toml listed the parent cell ldo, the listing would hide the layout of ldo_core and every bench would run the schematic core under an extracted label.
     - Does not hold for this project, a hazard for later changes to the cell list
     - ldo.toml lists the leaf cells only, and the benches include spice/ldo.spice, so the layout key on ldo_core places its extraction wherever it is instanced. The simulated netlist is Magic's without the shorted dummies (make build/sim/ldo_core.spice), which signoff holds against the schematic and Magic's capacitance.
     - The summary line of every signoff sim of ldo.toml lists the blocks on their schematics, and ldo_core is not among them. The README table names the netlist of every figure.
   * - L2
     - A dummy stack with only its gate on VIN leaves its inner diffusions floating, so LVS keeps some 140 dummy devices, and an even array of 58 units has no centre cell for bit 0.
     - Blocks LVS and the centroid of bit 0
     - Every node of a PMOS dummy (gate, strip ends, cascode) is on VIN, and every node of a mirror or resistor dummy on VSS. The array is 3 x 21 inner cells in a ring of dummies, with bit 0 at the centre and every other group in mirrored pairs.
     - LVS of ldo_core in signoff/ldo_core.toml. layout/ldo_core.py asserts that every group's centroid is the centre cell.
   * - L3
     - One substrate tap leaves most of the 250 µm mirror rows and 64 µm PMOS stacks beyond the 15 µm latch-up reach of Magic's full rules.
     - Blocks zero DRC
     - VSS tap strips along every NMOS row and beside every tree column, and a VIN n-tap strip between every two PMOS columns. VSS is the only net on the substrate.
     - DRC of ldo_core in the kit's KLayout deck and in Magic's full rules, signoff/ldo_core.toml.
   * - L4
     - A model without an FB node and a lag on I_R1 settles a code change in 0.1 to 0.2 µs against about 1 µs on transistors, and a model with a feedback factor of one reads the burst 7 to 15% low.
     - Costs the model_agreement margin and the code-transition map
     - The model carries R1, C_ff and C_FB at FB and a first-order lag on I_R1 fitted from the core.
     - The model bench prints the model's settling of 00000 to 11111 and back beside the transistors' at every corner (settle_model_us and settle_transistor_us), 4 to 9% later than the transistors (signoff sim of commit 6809a83), and model_agreement holds the burst within 15%. make map prints the same two cells of the model's code-transition map beside the transistors' codestep at tt and ss_hot.
   * - L5
     - The core row (150 runs), the model bench, DRC, LVS, extraction and some 150 dummy devices in every extracted netlist add 6 to 9 minutes to a CI of 28 minutes on 8 cores.
     - Costs margin on the 30-minute aim
     - The core bench walks every code of a sample in one transient, dummies are drawn as shorted devices that LVS drops and are left out of the simulated netlist, and the benches use the KLU solver. The operating point still takes about 1,200 Newton iterations (doc/failures.md, Operating point).
     - The README records the bench times and the CI time of the run that made its table.
   * - R1
     - At ss with low R and C, 125 °C and VIN 4.5 V, I_R0 rises to about 11.5 µA and the M0 diode needs V_SG of 3.12 V. The servo follower had 9 mV across it at trim 0000, where the servo loop opened, and 88 mV at trim 1000, where PSRR read 17.2 dB. The unit cascodes, XUCK, the PCAS sink and the servo load sat at the edge of triode.
     - Blocks servo_stability and psrr at a legal crossing
     - A second switch tree carries I_R0 into the selected tap while the first stays the sense, so the follower source sits near V_REF at every trim. The follower is ten 2 µm by 0.5 µm devices (V_dsat halved), the units are 2.3 µm wide, PCAS hangs 6.25 R_tap below a unit replica diode, and XUCK, which stacked a second cascode drop under the bias unit, is a closed switch.
     - The servo and psrr benches print V_DS - V_dsat of the follower and of every PBIAS- or PCAS-biased device at trims 0000, 1000 and 1111. At ss_lowrc_hot the lowest is the follower at +0.125 V, trim 0000, on the extraction and on the schematic; on the schematic core the unit cascodes keep +0.358 V, the cascode bias unit +0.401 V and the unit stacks +0.365 V (servo bench of corners/crossings.toml, commit 0cf6d62). The extracted core prints only the follower and the bias devices, because ngspice finds no values for the devices inside an extracted cell. make corners meets every row at all 12 crossings, with servo_stability 66.4° and psrr 40.1 dB at ss_lowrc_hot (doc/corners.md).
   * - R2
     - The function bench started up at code 00000 only. At 11111 from a 10 µs VIN ramp at ss_hot VOUT reached the 1% band at 19.99 µs and was still rising. The kick released near half the unit current and left PBIAS a tail of about two time constants of 2.8 µs.
     - Blocks startup at ss_hot
     - The function bench runs four start-ups (codes 00000 and 11111, from EN and from the ramp) and startup is the worst. The kick releases on the comparison of a unit copy with 0.75 of a tenth-scale copy of the string current, holds with 0.35 of it afterwards, and its current is bounded by a resistor.
     - function bench at every corner: startup, startup_peak, the unit current at release over its final value (0.85 to 0.96), and the number of releases (one).
   * - R3
     - The fixed 140 µA minimum load was 27% of the 515.8 µA quiescent current, and the copy of the pass current into the amplifier tail ran in triode, so its ratio was set by its limiter.
     - Costs Iq margin
     - The copy is one finger of the pass device and saturated, its limiter biased from a second diode under the buffer's bias diode. The minimum load is 100 µA, the input pair's W/L 3.7 and the folded sinks 60 µA. Two further attempts that went lower lost loaded or no-load margin (doc/failures.md, Regulation loop). The buffer's source carries 70 µA instead of 110 µA, which held the quiescent current below 600 µA at the crossing ss, low R, -40 °C, 4.5 V (555.8 µA against 604.2 µA; make corners).
     - loop bench at every corner (stability, stability_noload, crossover), burst, power at tt.
   * - R4
     - The start-up sense and the RDY detector could sink only about 1.05 times their weak pull-ups at ff with high R, -40 °C and 5.5 V, so either could tip and leave RDY low or the kick on.
     - Blocks start-up at a legal crossing
     - The start-up release compares two currents that follow the reference, with about twice the current it needs to hold after the release. The RDY pull-up has four devices in series and XOKN is 5 µm wide.
     - detect bench and the project row detector_margin (at least 1.7) at every corner and at the crossings.
   * - R5
     - The mirror's sources returned through an li tap strip joined to VSS at one end. With Magic's ideal substrate node taken out, the fingers sat 0.8 to 2.4 kΩ from VSS and I_R1/I_R0 fell 0.89%.
     - Hidden accuracy error
     - Every current-carrying tap strip has metal along it and is joined at both ends, and the mirror's lowest sources return on a metal bus of their own.
     - layout/ldo_core.py asserts the straps, and make core-rc compares an extraction with resistance against the capacitance-only one at every code.
   * - R6
     - The unit drains crossed the PBIAS gate plates, so PBIAS took 163 fF from the drains and PSRR fell from 37 to 39 dB on the schematic core to 28.0 dB on the drawing.
     - Costs psrr margin
     - The drains leave in channels of their own over a VSS shield, with an n-tap between the channel and the gate plates, and PBIAS and PCAS run beside VIN.
     - psrr bench at every corner on the extraction, with the I_R1 ripple printed.
   * - R7
     - FB and VFB were labelled 65 Ω and 51 Ω away from R1's heads, R0 shared the mirror's ground, and ndump ran beside BB4.
     - Hidden accuracy error, code-change coupling
     - FB and VFB at the heads of R1, I_R1 on wires of its own, R0's own VSS line, and VSS tracks between the code buses and nin, ndump, FB and VTAP.
     - make core-rc, and code_staircase at every corner.
   * - R8
     - The sign-off extracts capacitance only, so no row saw the resistances of R5 and R7.
     - Hidden accuracy error
     - make core-rc runs the core bench at tt with nominal devices on an extraction with resistance and capacitance and prints the V_OUT shift against the capacitance-only extraction at every code.
     - make core-rc: -0.0002% to +0.0019% over the 32 codes against the 0.05% aim (doc/layout.md).
   * - R9
     - model_agreement compared code 11111 only, and at 00000 the same cards read the burst 14.8 to 18.4% low. The model was half on with VCCD absent, pulled VOUT below VSS through sinks with no compliance, and fitted one mirror lag for both edges.
     - Blocks model_agreement at the second burst code
     - The model is fitted at both burst codes and interpolates in V_OUT, gates its enable with VCCD and VIN, gives its sinks a compliance and fits the mirror lag at both levels. The fitted cards are committed with their generator (make cards).
     - model bench at every corner, worse of the two codes, with crossover, margin, PSRR and start-up printed beside the transistors' (doc/model.md). make cards on the present circuits reads 3.7 to 11.4%, worst at tt and code 11111, after the tail's copy was taken as its slope at 0.5 mA and its loop through PGATE was taken out of the amplifier's output impedance (doc/failures.md, Model).
   * - R10
     - The README printed "extracted core" from a hand-set flag, tables mixed runs, failure notes named the wrong netlist, undershoot_mv was listed under as_printed without reason, a truncated ASCII raw file cut inside its last value read without error, some mutations survived the tests, and the antenna and density rules and the transient fallback were not written down.
     - Figures that said more than was run
     - tools/results_table.py takes the label from the run's values.csv and the extracted cells from its cells.spice. The burst command fails on an undershoot of zero or less and as_printed is gone. The raw reader fails on a cut value. New known-answer tests cover ratio_11111 at another code and the model error with a wrong divisor or scale, and a moved wire in a bench deck is seen from the deck's text.
     - pytest, and the tables regenerated from one clean-clone run.
   * - P1
     - A second kick released by a weak pull-up against a ratioed sink releases anywhere from 28 to 59% over the corners, and one set to 90% at the weak end never releases at the strong end.
     - Would block start-up
     - The release compares a unit copy with a copy of the string current, both following the reference, with hysteresis, and the kick current is bounded.
     - function bench at every corner and at ss_lowrc_hot and ff_highrc_cold. A run with the kick disabled by a patched copy read the voltage across R1 at 30 µs within 0.0003% of the normal run (tt, code 00000, schematic).
   * - P2
     - Units 3 µm wide repeat the failed second matching attempt, and a follower folded out of the M0 path adds a mirror of I_R0 that takes ratio_spread past 0.1%.
     - Would block startup or ratio_spread
     - The force tree, a wider follower and units 2.3 µm wide.
     - servo and psrr benches at ss_lowrc_hot with the headroom printed, function at ss_hot.
   * - P3
     - Block rows with 450 mismatch runs, six extractions, the model's second burst code, two more start-up records and more extracted leaves take CI to about 45 minutes.
     - Costs the CI time aim
     - Sampled block rows run at one corner, the operating point is mended first, and the README carries a time table.
     - The time table of the clean-clone CI run (doc/run_time.md): 47 min 46 s on commit 2552b98 with two model runs beside it for part of the run, and 45 min 5 s on commit 5240cf7 with nothing else running, 5 s past the 45 minutes; the loop bench, whose operating points still take gmin stepping or the transient fallback, is the long pole at 364 to 816 s a corner.
   * - P4
     - ldo_ea does not converge alone with its ports held, and the model's amplifier bench needs bounded servos and a nodeset, so an offset row with 30 fresh operating points a corner would fail now and then.
     - Would block the amplifier's offset row
     - The operating point is mended before the offset row is added.
     - doc/failures.md, Operating point: the stated cause did not hold (the 81-point test had found a false solution), and the findings and attempts are recorded there. Not mended yet: every operating point still needs gmin stepping, and 14 runs of the clean-clone CI of commit 2552b98 reached theirs only by the transient fallback (README, Results), so the offset row waits.
   * - P5
     - A tail of a few µA at light load would cut the crossover at 0.5 mA and ss_hot from 5.18 to about 2.8 MHz and raise the amplifier's offset 1.6 times.
     - Would cost the crossover and the offset budget
     - The fixed tail stays at 12 µA and the minimum load falls only as far as the no-load margin stays at 45°.
     - loop bench at every corner, and the accuracy bench's FB - V_REF, whose sigma signoff prints with every sampled run.
