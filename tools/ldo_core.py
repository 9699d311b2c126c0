from pathlib import Path


def mos(name, d, g, s, b, kind, w, l, nf=1, note=""):
    a = round(0.29 * w, 4)
    p = round(2 * (w + 0.29), 4)
    dev = "sky130_fd_pr__pfet_g5v0d10v5" if kind == "p" else "sky130_fd_pr__nfet_g5v0d10v5"
    line = f"X{name} {d} {g} {s} {b} {dev} W={w:g} L={l:g} nf={nf} ad={a:g} as={a:g} pd={p:g} ps={p:g}"
    return line + (f" ; {note}" if note else "")

UNIT_W = 3
NCL = 17
RES = "sky130_fd_pr__res_high_po w=2.85 l=42.6"
out = ["* Written by tools/ldo_core.py, which holds the unit rows; change the generator, not this file."]
out.append(".subckt ldo_core VIN VSS PBIAS PCAS VTOP VTAP FB VFB B4 B3 B2 B1 B0 BB4 BB3 BB2 BB1 BB0 "
           "T3 T2 T1 T0 TB3 TB2 TB1 TB0")
out.append("")
out.append("* M0 REFERENCE DIODE")
out.append("* Ten separate units, so that I_R0 averages ten mismatch draws like the DAC does.")
for k in range(1, 11):
    n = f"m0_{k}"
    out.append(mos(f"M0_{k}A", f"{n}a", "PBIAS", "VIN", "VIN", "p", UNIT_W, 20, note="1 uA unit, 3 x 20 um long for matching"))
    out.append(mos(f"M0_{k}B", f"{n}b", "PBIAS", f"{n}a", "VIN", "p", UNIT_W, 20, note="unit stack"))
    out.append(mos(f"M0_{k}C", "PBIAS", "PBIAS", f"{n}b", "VIN", "p", UNIT_W, 20, note="unit stack, diode"))
out.append("")

def unit(name, on_gate, off_gate, comment_bits):
    n = name.lower()
    r = []
    r.append(mos(f"{name}A", f"{n}a", "PBIAS", "VIN", "VIN", "p", UNIT_W, 20, note="1 uA unit, 3 x 20 um long for matching"))
    r.append(mos(f"{name}B", f"{n}b", "PBIAS", f"{n}a", "VIN", "p", UNIT_W, 20, note="unit stack"))
    r.append(mos(f"{name}C", f"{n}s", "PBIAS", f"{n}b", "VIN", "p", UNIT_W, 20, note="unit stack"))
    r.append(mos(f"{name}K", f"{n}d", "PCAS", f"{n}s", "VIN", "p", 1, 1, note="cascode, narrow for little drain capacitance to VIN"))
    r.append(mos(f"{name}P", f"{n}d", on_gate, "nin", "VSS", "n", 0.5, 2, note="steer to mirror, long for little leakage at 125 C"))
    r.append(mos(f"{name}Q", f"{n}d", off_gate, "VSS", "VSS", "n", 0.5, 2, note="steer to VSS, long for little leakage"))
    return r

out.append("* DAC UNITS")
out.append("* The fixed 16 units keep an idle steering pair so that every unit sees the same drain.")
for k in range(1, 17):
    out += unit(f"UF_{k}", "VIN", "VSS", None)
for bit, count in ((4, 16), (3, 8), (2, 4), (1, 2), (0, 1)):
    out.append("")
    out.append(f"* BIT {bit}")
    for k in range(1, count + 1):
        out += unit(f"U{bit}_{k}", f"B{bit}", f"BB{bit}", None)
out.append("")

out.append("* MIRROR CASCODE BIAS")
out.append(mos("UCA", "uca", "PBIAS", "VIN", "VIN", "p", UNIT_W, 20, note="one more 1 uA unit"))
out.append(mos("UCB", "ucb", "PBIAS", "uca", "VIN", "p", UNIT_W, 20, note="unit stack"))
out.append(mos("UCC", "ucs", "PBIAS", "ucb", "VIN", "p", UNIT_W, 20, note="unit stack"))
out.append(mos("UCK", "ncas", "PCAS", "ucs", "VIN", "p", 1, 1, note="cascode"))
out.append("* The lower device runs in triode and sets x1 and x2, so they follow the mirror overdrive over temperature.")
out.append(mos("NCA", "nca", "ncas", "VSS", "VSS", "n", 0.42, NCL, note="triode, about 0.65 V at 1 uA"))
out.append(mos("NCB", "ncas", "ncas", "nca", "VSS", "n", 0.84, 1, note="same current density as N1C and N2C"))
out.append("")

out.append("* UNITY MIRROR")
MW = 120
out.append(mos("N1A", "n1a", "nin", "VSS", "VSS", "n", MW, 20, nf=6, note="2 x 20 um long for matching, 0.6 V overdrive at 47 uA"))
out.append(mos("N1B", "x1", "nin", "n1a", "VSS", "n", MW, 20, nf=6, note="mirror stack"))
out.append(mos("N1C", "nin", "ncas", "x1", "VSS", "n", 40, 1, nf=4, note="cascode, wide for headroom at ff_hot"))
out.append(mos("N2A", "n2a", "nin", "VSS", "VSS", "n", MW, 20, nf=6, note="matches N1A"))
out.append(mos("N2B", "x2", "nin", "n2a", "VSS", "n", MW, 20, nf=6, note="matches N1B"))
out.append(mos("N2C", "FB", "ncas", "x2", "VSS", "n", 40, 1, nf=4, note="matches N1C"))
out.append("")

out.append("* R0 AND TRIM STRING")
out.append("* Every resistor is the same 5 kOhm unit, so R1/R_tap is a ratio of counts.")
prev = "VSS"
for k in range(1, 23):
    nxt = "tap0" if k == 22 else f"r0_{k}"
    out.append(f"XR0_{k} {nxt} {prev} VSS {RES} ; 5 kOhm unit")
    prev = nxt
for t in range(1, 16):
    top = "VTOP" if t == 15 else f"tap{t}"
    for j in range(1, 5):
        out.append(f"XRT{t}_{j} {top} tap{t-1} VSS {RES} ; four in parallel, 1.25 kOhm step")
out.append("")

out.append("* R1")
prev = "VFB"
for k in range(1, 11):
    nxt = "FB" if k == 10 else f"r1_{k}"
    out.append(f"XR1_{k} {prev} {nxt} VSS {RES} ; 5 kOhm unit")
    prev = nxt
out.append("")

out.append("* TRIM TREE")
out.append("* The tree carries no current, so its on-resistance adds no error.")
for j in range(8):
    out.append(mos(f"S0_{j}L", f"tap{2*j}", "TB0", f"s0_{j}", "VSS", "n", 1, 0.5, note="small, carries no current"))
    out.append(mos(f"S0_{j}H", f"tap{2*j+1}" if 2*j+1 < 15 else "VTOP", "T0", f"s0_{j}", "VSS", "n", 1, 0.5, note="small, carries no current"))
for lev in (1, 2):
    for j in range(8 >> lev):
        out.append(mos(f"S{lev}_{j}L", f"s{lev-1}_{2*j}", f"TB{lev}", f"s{lev}_{j}", "VSS", "n", 1, 0.5, note="small, carries no current"))
        out.append(mos(f"S{lev}_{j}H", f"s{lev-1}_{2*j+1}", f"T{lev}", f"s{lev}_{j}", "VSS", "n", 1, 0.5, note="small, carries no current"))
out.append(mos("S3_0L", "s2_0", "TB3", "VTAP", "VSS", "n", 1, 0.5, note="small, carries no current"))
out.append(mos("S3_0H", "s2_1", "T3", "VTAP", "VSS", "n", 1, 0.5, note="small, carries no current"))
out.append("")
out.append(".ends ldo_core")
OUT = Path(__file__).resolve().parents[1] / "spice" / "ldo_core.spice"

if __name__ == "__main__":
    OUT.write_text("\n".join(out) + "\n")
