#!/usr/bin/env python3
"""Types out cells/chott_array.spice and holds the array's unit counts, for the schematic and the layout."""
import argparse
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
UNIT = "W=1.05 L=1.05"  # one MIM shape for every capacitor keeps the ratio free of the edge term
UNIT_FF_CAP_LOW = 2.17  # 1.05 um unit at cap low: fixed wiring counts most there
BITS = 6
STEP_MAX = 0.016
GAIN_LOW_MAX = 40.0
GAIN_HIGH_MIN = 80.0
SWITCH = "W=0.42 L=4 ad=0.12 as=0.12 pd=1.42 ps=1.42"

# CHOSEN SET (python3 tools/gen_array.py --search)
C2_UNITS = 11    # half the first circuit's 22: sense pole at the passive crossing
CB_UNITS = 440   # gain 40.0 at code 0 before the loop's loss
BIT_UNITS = 7    # LSB: step at code 0 is 7/440 = 1.59%
MSB_EXTRA = 3    # code 63 at 80.36 before losses, so fixed wiring can be absorbed

# FIXED COUPLING AT VN, fF, AND LOOP LOSS
# Centring figures for --search, from the drawn array (--couplings on its extraction) and
# the gain bench at tt: code 0 gives 39.913 against the extracted ratio 39.978.
COUPLING_FF = {"BPO": 0.025, "SENSE": 0.26, "bit": 0.12}
LOOP_LOSS = 0.0016


def bit_units(bit, lsb=BIT_UNITS, msb_extra=MSB_EXTRA):
    return lsb * 2**bit + (msb_extra if bit == BITS - 1 else 0)


def capacitors(c2=C2_UNITS, cb=CB_UNITS, lsb=BIT_UNITS, msb_extra=MSB_EXTRA):
    """Every capacitor of the array as (name, top plate, bottom plate, units)."""
    caps = [("C2", "VN", "BPO", c2), ("CB", "VN", "SENSE", cb)]
    bits = [bit_units(bit, lsb, msb_extra) for bit in range(BITS)]
    caps += [(f"CK{bit}", "VN", f"bottom{bit}", bits[bit]) for bit in reversed(range(BITS))]
    caps += [("C1P", "VP", "SENS_REF", cb + sum(bits)), ("C2P", "VP", "VCM", c2)]
    return caps


def gains(c2, cb, lsb, msb_extra, coupling_ff, loss, unit_ff=UNIT_FF_CAP_LOW):
    """Closed-loop gain at every code with the fixed coupling counted in units."""
    feedback = c2 + coupling_ff["BPO"] / unit_ff
    base = cb + coupling_ff["SENSE"] / unit_ff
    bits = [bit_units(bit, lsb, msb_extra) for bit in range(BITS)]
    result = []
    for code in range(2**BITS):
        on = sum(units for bit, units in enumerate(bits) if code >> bit & 1)
        result.append((base + on) / feedback * (1 - loss))
    return result


def margins(gain):
    """Relative margins of G0, G63 and the largest step; all positive inside the window."""
    step = max(later / earlier - 1 for earlier, later in zip(gain, gain[1:]))
    return (1 - gain[0] / GAIN_LOW_MAX, gain[-1] / GAIN_HIGH_MIN - 1, 1 - step / STEP_MAX)


def search(coupling_ff, c2_max=22):
    """Integer sets inside the window at both ends of the budgets, best centred first."""
    found = []
    for c2 in range(1, c2_max + 1):
        # LSB/Cb <= 1.6% and Cb/C2 <= 40 leave LSB near 0.64 C2
        for lsb in range(max(1, int(0.6 * c2)), int(0.7 * c2) + 2):
            for cb in range(int(0.95 * GAIN_LOW_MAX * c2), int(GAIN_LOW_MAX * c2) + 2):
                for msb_extra in range(0, lsb + 1):
                    worst = min(
                        min(margins(gains(c2, cb, lsb, msb_extra, coupling, loss)))
                        for coupling in ({"BPO": 0, "SENSE": 0, "bit": 0}, coupling_ff)
                        for loss in (0.5 * LOOP_LOSS, 1.5 * LOOP_LOSS)
                    )
                    if worst > 0:
                        found.append((c2, -worst, cb, lsb, msb_extra))
    found.sort()
    return [(c2, cb, lsb, msb_extra, -negative) for c2, negative, cb, lsb, msb_extra in found]


def read_couplings(path):
    """Fixed capacitance from VN to BPO, SENSE and the worst bit node in an extracted netlist, fF.

    Magic writes one unit per MIM line and one C line per pair of nets. The part of VN's coupling
    that grows with a plate's units (its strap over each unit) scales like the capacitor: the least
    coupling per unit among VN's plates is taken as the unit's own, and only the rest is fixed.
    """
    value = re.compile(r"^([0-9.eE+-]+)([fpa]?)F?$", re.IGNORECASE)
    scale = {"a": 1e-3, "f": 1.0, "p": 1e3, "": 1e15}
    coupling, units = {}, {}
    for line in Path(path).read_text().splitlines():
        fields = line.split()
        if len(fields) < 4:
            continue
        if fields[0].upper().startswith("X") and "cap_mim" in line and fields[1] == "VN":
            copies = re.search(r"\bm=(\d+)", line)
            units[fields[2]] = units.get(fields[2], 0) + (int(copies.group(1)) if copies else 1)
            continue
        if not fields[0].upper().startswith("C") or "VN" not in fields[1:3] or fields[1] == fields[2]:
            continue
        match = value.match(fields[3])
        if not match:
            sys.exit(f"gen_array: unreadable capacitor line {line!r}")
        other = fields[2] if fields[1] == "VN" else fields[1]
        coupling[other] = coupling.get(other, 0.0) + float(match.group(1)) * scale[match.group(2).lower()]
    per_unit = min((coupling.get(net, 0.0) / n for net, n in units.items()), default=0.0)
    fixed = {net: ff - per_unit * units.get(net, 0) for net, ff in coupling.items()}
    bits = [ff for net, ff in fixed.items() if net.startswith("bottom")]
    return {"BPO": fixed.get("BPO", 0.0), "SENSE": fixed.get("SENSE", 0.0), "bit": max(bits, default=0.0)}


def write(path):
    ports = " ".join([f"S{b}" for b in reversed(range(BITS))] + [f"SB{b}" for b in reversed(range(BITS))])
    lines = [
        "* chott_array -- block 4: gain-setting capacitor array",
        "* Generated by tools/gen_array.py; edit the script, not this file.",
        f"* Every capacitor is m separate {UNIT} um cap_mim_m3_1 units (~2.88 fF at tt),",
        "* so corner shifts of the plate edge cancel in every ratio; mult = m draws one",
        "* mismatch per unit, as the layout has. Bit bottom plates switch between SENSE and",
        "* SENS_REF, so VN sees the same capacitance at every code. Top plates (c0) face VN",
        "* and VP, bottom plates the low-impedance side.",
        f".subckt chott_array SENSE SENS_REF VN VP BPO VCM {ports} VSS",
    ]
    comments = {
        "C2": "* FEEDBACK AND BASE",
        "CK5": "* BINARY BITS\n"
               "* bottom plate to SENSE (S on) or to the Kelvin line (SB on); L = 4 um switches keep\n"
               "* the off leakage out of SENSE at 3.3 pA at ff_hot (L = 1 um gave 8 pA, budget 5 pA);\n"
               "* their on-resistance, estimated at tens of kOhm, is far below the bits' 1 kHz\n"
               "* impedance (over 100 MOhm for the MSB)",
        "C1P": "* PLUS SIDE\n"
               "* C1' = C1max and C2' mirror the minus side, so a voltage between SENS_REF and VSS is\n"
               "* common mode",
    }
    for name, top, bottom, units in capacitors():
        if name in comments:
            lines += ["", comments[name]]
        lines.append(f"X{name:<4} {top:<3} {bottom:<8} sky130_fd_pr__cap_mim_m3_1 {UNIT} m={units} mult={units}")
        if name.startswith("CK"):
            bit = name[2:]
            lines.append(f"XS{bit}  SENSE    S{bit}  bottom{bit} VSS sky130_fd_pr__nfet_01v8 {SWITCH}")
            lines.append(f"XR{bit}  SENS_REF SB{bit} bottom{bit} VSS sky130_fd_pr__nfet_01v8 {SWITCH}")
    lines += [".ends chott_array", ""]
    Path(path).write_text("\n".join(lines))


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("path", nargs="?", default=str(ROOT / "cells" / "chott_array.spice"))
    parser.add_argument("--search", action="store_true", help="list the integer sets inside the gain window")
    parser.add_argument("--couplings", metavar="SPICE", help="read VN's fixed coupling from an extracted netlist")
    args = parser.parse_args()
    if not (args.search or args.couplings):
        write(args.path)
        return
    coupling = dict(COUPLING_FF)
    if args.couplings:
        coupling = read_couplings(args.couplings)
        print("fixed coupling at VN, fF: " + ", ".join(f"{k} {v:.4f}" for k, v in coupling.items()))
    if args.search:
        print("c2 cb lsb msb_extra worst_margin_pct")
        for c2, cb, lsb, msb_extra, worst in search(coupling)[:12]:
            chosen = "  chosen" if (c2, cb, lsb, msb_extra) == (C2_UNITS, CB_UNITS, BIT_UNITS, MSB_EXTRA) else ""
            print(f"{c2} {cb} {lsb} {msb_extra} {100 * worst:.3f}{chosen}")


if __name__ == "__main__":
    main()
