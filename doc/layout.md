# ldo_core layout

ldo_core (M0, the DAC, the NMOS mirror, R0, the trim string, R1 and both trim trees) is drawn as one flat common-centroid cell by layout/ldo_core.py, a klayout.db script. `make gds` runs it with $PYTHON_EXE and writes build/gds/ldo_core.gds, then draws doc/img/core_layout.png from that GDS. The GDS is never committed. LVS holds the drawing to spice/ldo_core.spice, and signoff/ldo_core.toml holds DRC, LVS, extraction and the row accuracy_core on the extracted netlist.

![ldo_core](img/core_layout.png)

This is the second drawing. Against the first it adds the current-carrying force tree and widens the units to 2.3 µm. Every source current now returns in metal, the bias lines run beside VIN and away from the unit drains, and FB, VFB and the ground of R0 are taken at the resistor heads.

The cell is 477.0 x 304.4 µm (145,200 µm²), against 97,800 µm² for the first drawing and about 50,000 µm² in the plan. From top to bottom it holds the bias buses, the PMOS unit array, the drain fan-out and the steering pairs, the mirror, and the resistor array with the force tree, the tap lines and the sense tree at its right end. The resistor row with both trees sets the width. The array is 419 µm wide, so about 124 µm beside the mirror is empty. A column of met3 lines on the left (VSS, nin, a VSS shield, FB and VIN) joins the blocks, and a second VSS line runs down the right side of the steering band and the mirror.

## Unit cells

The script draws a few cells once and places them. The number of devices in series in a unit (STACK) and in a mirror finger (FINGER_SERIES), the unit W and L, the switch sizes of both trees and the other device sizes are constants at its top.

| Cell | Contents | Size (µm) |
|---|---|---|
| pmos_unit | four PMOS W = 2.3, L = 20 as parallel strips under one gate plate, linked in series by li, and the cascode W = 1, L = 1 above the last strip; the n-tap strip on the left, the gate contact on the right | 18.2 x 24.6 with its channel and lines |
| pmos_xuc | the unit with the cascode gate (XUCK) on a met1 wire to the VSS shield of the next column | 18.2 x 24.6 |
| pmos_m0 | the same stack with its drain tied in metal to the PBIAS line, and the cascode drawn as a VIN dummy | 18.2 x 24.6 |
| pmos_dummy | the same geometry with every node, gate and cascode on VIN | 18.2 x 24.6 |
| steer_pair | the two steering NMOS W = 0.5, L = 2 on one diffusion, nin on top, the unit drain in the middle, ndump below | 2.4 x 5.35 |
| s_pair | sense tree node, two NMOS W = 1, L = 0.5 | 2.9 x 2.35 |
| f_pair | force tree node, two NMOS W = 10, L = 0.5, with met1 along every contact row | 11.9 x 2.35 |
| res_unit | one res_high_po, w = 2.85, l = 42.6, with the kit's own head and contact pattern at both ends: four licon slots 0.19 x 2.0 that abut the body and end 0.08 inside the poly, npc 0.095 past the poly | 2.85 x 46.76 |

The mirror fingers, the mirror cascodes, the cascode bias (XNCA, XNCB), the dump diode XND and its standing-current source XNDK are drawn in place.

## PMOS array

The 58 units sit in 3 x 21 inner cells with a ring of dummies, 5 x 23 cells in all. Bit 0 takes the centre cell. Every other group is placed in pairs of cells mirrored about the centre, so its centroid is the centre, and the pairs are dealt out nearest first in proportion to the group sizes, so every group spans every radius. The mirror-cascode bias unit (XUC with its cascode XUCK) is alone, so it takes a corner with an inner dummy opposite. XUCK is a closed switch with its gate on VSS, so its gate contact leaves on met1 under the PCAS and VIN lines to the VSS shield of the next column, and the PCAS line has no contact in that cell.

```
D D D D D D D D D D D D D D D D D D D D D D D
D D 4 3 2 F F F 4 2 3 4 M 4 F 1 M 3 M 4 F D D
D C M F 4 4 4 3 M F F 0 F F M 3 4 4 4 F M D D
D D F 4 M 3 M 1 F 4 M 4 3 2 4 F F F 2 3 4 D D
D D D D D D D D D D D D D D D D D D D D D D D
```

M is M0, F the fixed 16, 4 to 0 the code bits, C the cascode bias and D a dummy.

Each column has the same order from left to right:

- the drain channel, a met1 VSS shield with a met2 VSS line at its outer side and one met2 drain track for each inner row over it;
- the n-tap strip on VIN, with met1 along it;
- the four strips under the gate plate, and the cascode above the last strip;
- the PBIAS line over the gate contacts, the PCAS line over the cascode gate contacts, and a met2 VIN line.

So every gate plate has the n-tap between it and the drains, and the VIN line parts PCAS from the next column's channel. Each cascode drain leaves on a met2 stub above the strips to its track, and no drain crosses a gate plate or a bias line. The PBIAS and PCAS lines run up out of the array to met3 buses with VIN buses on both sides and a met4 VIN cover over them. The n-well runs under the buses.

The n-tap straps carry the unit source currents, and each one runs on to a met1 VIN rail above and below the array. The PBIAS, PCAS and VIN labels sit at the middle of their buses, so the port node of the extraction is at the centre of the array. M0's drain reaches the PBIAS line in metal. The first version of this cell tied it to a second gate contact, and I_R0 then ran through the gate poly to the line. That raised the M0 gates above the unit gates, and the extraction with resistance read I_R1/I_R0 0.013 to 0.018% high.

XNDK stands in the well right of the array, beside its own n-tap strip. Its gate has a PBIAS line of its own up to the bus, with a VIN line beside it.

## Steering band

Under the array the drain tracks cross the two rails and fan out, one jog for each row, to a slot under their column. Each slot has a steering pair, except the one of XUC, whose track runs on in met3 to the mirror cascode gates (ncas). From top to bottom the band holds a VSS track, the on-buses B4 to B0 and VIN, a VSS track, the nin bus, the pairs, the ndump bus, a VSS track, the off-buses BB4 to BB0 and VSS, and a VSS tap strip. So a VSS track lies between every code bus and nin or ndump. The gate stubs of the pairs cross nin and ndump in met1 under met2, and the drains cross the on-buses in met3.

## Mirror

The two series levels of the unity mirror are separate rows, each with its twelve fingers in the order ABBA ABBA ABBA (A input, B output) and a dummy finger at each end. The cascode row above holds the eight cascodes (W = 10, L = 1) in the order ABBA ABBA with a dummy at each end, and beside it XNCB, XNCA and the dump diode XND. Above the cascodes run the nin bus, a VSS track and the FB bus.

The lowest sources of the active fingers have met1 along their contact rows and return on a met2 source bus of their own, joined to the VSS lines at both ends. They are not tied to the tap strip under them, so the extraction cannot route their current through the ideal substrate node. Every tap strip in the band, the mirror and the trees has met1 along it, and each strip in the band and the mirror is joined to the left and right VSS lines. The mirror dummies have every terminal on VSS.

## Resistor array

The 92 units and two dummy strips stand in one row of 94 parallel strips at 3.33 µm pitch. The trim string fills the 30 outer strips on each side, every step as two mirrored pairs of its four parallel units. R0 (22 units) and R1 (10 units) share the 32 middle strips, with R1 interleaved through R0 and mirrored about the centre, so R1 and R_tap share a centroid at every trim code.

Each strip end rises on met1 to a track in the channel above or below the array. The series links of R0 and R1 are met2 tracks. The odd taps end in the upper channel and the even ones in the lower, each on a met3 track 1 µm wide. In the extraction with resistance the heads on tap8 lie 21 to 32 Ω from the top of its tree line, so the nearest and the farthest unit differ by about 10 Ω. The sense points follow the rules of the second drawing:

- FB and VFB are labelled on the heads of R1, so the port nodes of the extraction are there. FB leaves the head on its own wire to the FB line of the spine and the mirror's FB bus, and VFB on its own wire to the cell edge.
- R0's lower end has a met3 line 1.6 µm wide of its own to the VSS line of the spine. The VSS port is labelled where they meet, and nothing else returns through that line.
- The dummy strips and the tree taps reach VSS on a separate met2 track.

## Trim trees

Both trees take the tap selected by T3 to T0 (TB3 to TB0 complement). At the right end of the array each tap track turns into a met3 line that runs to the first level of both trees, so the force current enters a tap at the same point where the sense tree reads it. The force tree grows to the left of the tap lines and its root is VTOP. Its wires are met2 and met3, 0.8 µm wide, with two cuts in every via between them and four onto the contact rows of the switches. Between the terminals of its switches the extraction with resistance finds 29 to 30 Ω on each inner net and 14 Ω from the VTOP label. That is more than the few ohms aimed at, and about 1 mV at 10 µA over the whole path, against the 20 mV allowed for the tree. The sense tree grows to the right, its root is VTAP, and it carries no current. Both have a VSS tap strip beside every column, joined by met2 bars at both ends. The gate lines of every column run down to eight met2 trim lines under the trees, where T3 to T0 and TB3 to TB0 are labelled.

## Checks in the script

layout/ldo_core.py asserts, each time it runs:

- the centroid of every PMOS group (M0, fixed 16, bits 4 to 0) at the array centre;
- equal A and B centroids in each mirror level and in the cascode row;
- the centroid of R_tap at the centroid of R1 for every trim code from 0000 to 1111, each trim unit weighted by its share (a sixteenth of a unit);
- met1 along the whole of every tap strip, contacted to it, and leaving the strip or via'd up at both of its ends (37 strips).

## Ports and probe nets

Every port is labelled on metal in the top cell.

| Port | Where |
|---|---|
| VIN, PBIAS, PCAS | met3 buses above the array, at the middle |
| VSS | met3, where R0's line meets the spine |
| FB, VFB | met1, on the heads of R1 |
| B4 to B0, BB4 to BB0 | their met2 buses, left end |
| T3 to T0, TB3 to TB0 | met2 trim lines, left end |
| VTOP | force tree root |
| VTAP | sense tree root |

These inner nets are labelled too, so benches can probe them on the extracted netlist and under a layout fault.

| Net | Where |
|---|---|
| nin | mirror input and gates, the steering nin bus |
| ndump | the steering ndump bus and XND |
| x1, x2 | the drains of the upper mirror level (cascode sources) |
| ncas | the mirror cascode gates and the XUC drain |
| tap0 to tap15 | the trim taps, at the top of their tree lines |

## Checks and results

`signoff run signoff/ldo_core.toml -j 7` on commit 8a6a758 (2026-12-24, 4 min 57 s with seven ngspice runs at a time) reads SIGNOFF PASS: zero errors in the kit's KLayout deck and in Magic's full rules, an LVS match with spice/ldo_core.spice, the extraction, the row accuracy_core, and the planted fault core_bit1_gates (the bit-1 steering pairs wired to the bit-2 gate buses) caught by LVS. Magic finds 865 devices, 303 of them shorted dummies, and build/sim/ldo_core.spice keeps the other 562 with 2,589 wire capacitors. signoff notes that antenna and density rules are not run on this cell, and that the core bench holds six kit devices that are in no layout (the ideal servo's follower and the PCAS replica). The density rules apply to the chip after fill, and the cell has no fill, so they are left to the chip. signoff runs no antenna rules on an analog cell. Magic's antennacheck, run by hand on build/gds/ldo_core.gds of commit 2dffec8 (gds read, load -dereference, extract all with extract do local and extract no all, then antennacheck, as the kit's check_antenna.py does), reported no violation in 19 s. It also printed "no such node" for one internal node of every PMOS stack cell while it built its flattened netlist, and it was not shown to catch a planted violation, so the antenna rules stand as not checked.

The kit's KLayout deck that signoff applies has no rule for npc around a poly contact outside the core area (licon.15, at least 0.1 µm) and none for hvi around the diffusion and tap it marks (diff/tap.22, at least 0.18 µm), and Magic's full rules report neither. On the drawing of commit 8a6a758 both hold by a KLayout region query run by hand on build/gds/ldo_core.gds (2026-12-24): at least 0.165 µm of npc around each of the 1,175 poly licons (0.175 µm at the resistor heads, 0.165 µm at the gate contacts) and at least 0.935 µm of hvi around each of the 731 diff and tap shapes, none outside hvi. One hvi covers the array, the bands and the mirror and ends 1 µm past the tap strips at both ends. CI runs no such query, and the README lists both rules under Known issues.

The row accuracy_core runs benches/core.sp on the extracted netlist without its shorted dummies, with the servo and the error amplifier ideal, 30 fixed-seed samples a corner. The limit is 3%.

| Corner | Worst error (%) | Sample | Median of 30 (%) |
|---|---|---|---|
| tt | 0.169 | 10 | 0.072 |
| ss_cold | 0.206 | 16 | 0.082 |
| ss_hot | 0.151 | 21 | 0.060 |
| ff_cold | 0.184 | 16 | 0.078 |
| ff_hot | 0.134 | 10 | 0.058 |

The worst sample, ss_cold 16, reads between 0.175% and 0.206% low at every code, with steps at the bit boundaries, as unit mismatch gives. A sample number draws its mismatch over the extracted device list, so the same number draws other mismatch on another drawing. Every run reaches its operating point by Newton, 73 of the 150 through dynamic gmin stepping, and none through the transient fallback.

### Coupling of the bias lines

From the capacitance extraction of commit 0589047:

| Net | To VIN (fF) | To VSS (fF) | To the 47 unit drains (fF) | To PBIAS or PCAS (fF) |
|---|---|---|---|---|
| PBIAS | 861 | 47 | 27 | 216 |
| PCAS | 408 | 7 | 2.5 | 216 |

In the first drawing PBIAS took 163 fF from the drains alone. Most of what is left to VSS is metal over the n-well, which Magic counts to the substrate.

### Wire resistance

`make core-rc` runs the core bench at tt with nominal devices on Magic's extraction with resistance and on the same extraction with capacitance only, both with their dummies, and prints the shift of V_OUT at every code (tools/core_rc.py). It fails above 0.05%. The core bench carries node sets for its loops and bias, because without them the operating point on the extraction with resistance failed on one version of this drawing. Run on commit 8a6a758, 2026-12-24, extracted layout:

| Code | V_OUT, C (V) | V_OUT, RC (V) | Shift (%) |
|---|---|---|---|
| 00000 | 1.999859 | 1.999742 | -0.0059 |
| 01111 | 2.749467 | 2.749410 | -0.0021 |
| 10000 | 2.799435 | 2.799366 | -0.0025 |
| 11111 | 3.549111 | 3.548970 | -0.0040 |

Over the 32 codes the shift lies between -0.0059% and -0.0010%, against +0.065% at 00000 on the first drawing. With resistance the bench reads I_R0 (the current in VR0) 0.378 to 0.380% lower and I_R1 (in VR1) 0.380 to 0.392% lower than with capacitance only, and I_R1/I_R0 moves by -0.013 to 0.000% over the codes. The run does not show which heads or wires carry the added resistance. Other versions of this drawing read from -0.0036% (commit 40335bb, make core-rc, 2026-12-24) to +0.0074% at their worst code, so the last digit reflects how Magic lumps the network as much as the wires. The extraction with resistance takes 36 s and the bench on it about 3 minutes.

### Rejection

With this core extracted in the regulator and every other block on its schematic, the psrr bench at 4.5 V, 2.5 mA and code 11111 (`signoff sim signoff/ldo.toml psrr --corner CORNER`, commit 0589047) reads:

| Corner | PSRR at 100 kHz (dB) | I_R1 ripple (µA/V) | PSRR at code 00000 (dB) |
|---|---|---|---|
| tt | 45.3 | 0.090 | 53.0 |
| ss_cold | 43.1 | 0.140 | 52.2 |
| ss_hot | 40.5 | 0.163 | 48.6 |

signoff labels these rows "schematic", because the other blocks are. With the schematic core the same bench reads 34.8 dB and 0.362 µA/V at ss_hot, and the first drawing read 28.3 dB and 0.74 µA/V. Note that with the drawn core the ripple curve has a notch near 30 kHz, where two paths of opposite sign cancel, and the 100 kHz figure lies on its far side. The schematic core falls steadily instead. Both read 28 to 29 dB at 316 kHz. The other blocks change in parallel, so these figures are indicative.

## Simulation time

Both configurations simulate Magic's netlist without its shorted dummies, which carry no current and add no capacitance between nets (make build/sim/ldo_core.spice, tools/strip_dummies.py). signoff holds that netlist against the schematic and against the capacitance that Magic finds. In the sign-off run above DRC took 12 s, LVS 7 s and the extraction 7 s, and the 150 runs of the core bench took 288 s with seven at a time on an eight-core machine (1,615 s on two cores of a shared machine for commit 0589047). A single run at tt takes about 22 s.
