import argparse
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "tools" / "gmid.sp"
RAW = "gmid.raw"
LOG = "gmid.log"
SPICEINIT = "set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\n"
QUANTITIES = ("id", "gm", "gds", "vth", "vdsat", "cgg", "cgso", "cgdo")
TABLES = {
    "sky130_fd_pr__nfet_01v8": "gmid_nfet_01v8.txt",
    "sky130_fd_pr__nfet_01v8_lvt": "gmid_nfet_01v8_lvt.txt",
    "sky130_fd_pr__pfet_01v8": "gmid_pfet_01v8.txt",
    "sky130_fd_pr__pfet_01v8_lvt": "gmid_pfet_01v8_lvt.txt",
}
SIZE_LIMIT = 60_000
COLUMNS = ("L_um W_um VGS_V ID_per_W_A_per_um gm_over_id_per_V gds_over_id_per_V"
           " vth_V vdsat_V ft_Hz")
INSTANCE = re.compile(r"^(x\S+)\s+\S+\s+\S+\s+\S+\s+\S+\s+(sky130_fd_pr__\S+)\s+(.*)$", re.I)
WRAPPED = re.compile(r"^[vi]\((.*)\)$")
PARAMETER = re.compile(r"\b([wl])\s*=\s*([0-9.eE+-]+)", re.I)


class Failure(Exception):
    pass


def instances(deck):
    # (name, model, W um, L um) of every device line in the deck
    found = []
    for line in deck.splitlines():
        match = INSTANCE.match(line.strip())
        if not match:
            continue
        name, model, rest = match.groups()
        sizes = {key.lower(): float(value) for key, value in PARAMETER.findall(rest)}
        if "w" not in sizes or "l" not in sizes:
            raise Failure(f"{name}: no W or L in the deck")
        found.append((name.lower(), model.lower(), sizes["w"], sizes["l"]))
    if not found:
        raise Failure(f"no devices in {DECK.name}")
    return found


def prepare(run, pdk_root):
    # run-folder copy of the deck with $PDK_ROOT resolved, and the .spiceinit beside it
    deck = DECK.read_text()
    resolved = deck.replace("$PDK_ROOT", str(pdk_root))
    for line in resolved.splitlines():
        if line.lower().startswith(".include"):
            model_file = Path(line.split(None, 1)[1].strip().strip('"'))
            if not model_file.is_file():
                raise Failure(f"model file missing: {model_file}")
    run.mkdir(parents=True, exist_ok=True)
    (run / DECK.name).write_text(resolved)
    (run / ".spiceinit").write_text(SPICEINIT)
    (run / RAW).unlink(missing_ok=True)
    return deck


def simulate(run, ngspice):
    try:
        result = subprocess.run([ngspice, "-b", DECK.name], cwd=run, capture_output=True,
                                text=True, timeout=300)
    except (OSError, subprocess.TimeoutExpired) as error:
        raise Failure(f"ngspice did not run: {error}")
    log = result.stdout + result.stderr
    (run / LOG).write_text(log)
    errors = [line for line in log.splitlines() if re.match(r"\s*error", line, re.I)]
    if result.returncode != 0 or errors:
        tail = "\n".join((errors or log.splitlines())[-10:])
        raise Failure(f"ngspice failed (exit {result.returncode}), see {run / LOG}:\n{tail}")
    if not (run / RAW).is_file():
        raise Failure(f"ngspice wrote no {RAW}, see {run / LOG}")


def read_raw(path):
    # ASCII rawfile: name -> vector
    lines = path.read_text().splitlines()
    header = {}
    names = []
    for index, line in enumerate(lines):
        if line.startswith("Values:"):
            values = " ".join(lines[index + 1:]).split()
            break
        if line.startswith("\t") and "Variables" in header:
            # ngspice wraps some names as v(...) or i(...)
            names.append(WRAPPED.sub(r"\1", line.split()[1].lower()))
        elif ":" in line:
            key, _, value = line.partition(":")
            header[key.strip()] = value.strip()
    else:
        raise Failure(f"{path.name}: no values")
    if header.get("Flags", "").lower() != "real":
        raise Failure(f"{path.name}: not a real DC sweep")
    points = int(header["No. Points"])
    if len(names) != int(header["No. Variables"]) or len(values) != points * (len(names) + 1):
        raise Failure(f"{path.name}: truncated")
    data = np.array(values, dtype=float).reshape(points, len(names) + 1)[:, 1:]
    return {name: data[:, column] for column, name in enumerate(names)}


def vector(vectors, name, model, quantity):
    key = f"@m.{name}.m{model}[{quantity}]"
    if key not in vectors:
        raise Failure(f"vector missing: {key}")
    return np.abs(vectors[key])


def rows(vectors, devices):
    vgs = vectors.get("v-sweep")
    if vgs is None:
        raise Failure("vector missing: v-sweep")
    table = []
    for name, model, width, length in devices:
        v = {quantity: vector(vectors, name, model, quantity) for quantity in QUANTITIES}
        with np.errstate(divide="ignore", invalid="ignore"):
            columns = np.column_stack([
                np.full_like(vgs, length),
                np.full_like(vgs, width),
                vgs,
                v["id"] / width,
                v["gm"] / v["id"],
                v["gds"] / v["id"],
                v["vth"],
                v["vdsat"],
                v["gm"] / (2 * math.pi * (v["cgg"] + v["cgso"] + v["cgdo"])),
            ])
        bad = ~np.isfinite(columns).all(axis=1)
        if bad.any():
            raise Failure(f"{name}: non-finite value at VGS {vgs[bad][0]:.3f} V")
        table.extend(columns.tolist())
    table.sort(key=lambda row: (row[0], row[1], row[2]))
    return table


def format_table(path, model, table):
    text = [
        "# generated by tools/gmid.py from tools/gmid.sp (tt, 27 C, |VDS| 0.9 V)",
        f"# {model}, nf=1, body at source; VGS, vth and vdsat are magnitudes",
        "# ID_per_W: drawn W; ft_Hz = gm / (2 pi (cgg + cgso + cgdo))",
        "# " + COLUMNS,
    ]
    for row in table:
        length, width, vgs, id_per_w, gm_id, gds_id, vth, vdsat, ft = row
        text.append(f"{length:g} {width:g} {vgs:.3f} {id_per_w:.4e} {gm_id:.3f} {gds_id:.4e}"
                    f" {vth:.4f} {vdsat:.4f} {ft:.3e}")
    body = "\n".join(text) + "\n"
    if len(body) > SIZE_LIMIT:
        raise Failure(f"{path.name}: {len(body)} bytes, over {SIZE_LIMIT}")
    return body


def main():
    parser = argparse.ArgumentParser(description="gm/ID tables from tools/gmid.sp")
    parser.add_argument("--run", type=Path, default=ROOT / "build" / "gmid",
                        help="run folder (default build/gmid)")
    parser.add_argument("--tables", type=Path, default=ROOT / "tables",
                        help="table folder (default tables)")
    parser.add_argument("--ngspice", default=os.environ.get("NGSPICE", "ngspice"))
    arguments = parser.parse_args()
    try:
        pdk_root = os.environ.get("PDK_ROOT")
        if not pdk_root:
            raise Failure("PDK_ROOT is not set")
        run = arguments.run.resolve()
        deck = prepare(run, Path(pdk_root))
        devices = instances(deck)
        simulate(run, arguments.ngspice)
        vectors = read_raw(run / RAW)
        # every table checked before any is written
        bodies = {}
        for model, file_name in TABLES.items():
            selected = [device for device in devices if device[1] == model]
            if not selected:
                raise Failure(f"no {model} in {DECK.name}")
            path = arguments.tables / file_name
            bodies[path] = format_table(path, model, rows(vectors, selected))
        arguments.tables.mkdir(parents=True, exist_ok=True)
        for path, body in bodies.items():
            path.write_text(body)
            print(f"{path}: {body.count(chr(10)) - 4} rows, {len(body)} bytes")
    except Failure as failure:
        print(f"gmid: {failure}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
