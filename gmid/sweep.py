#!/usr/bin/env python3
# ----------------------------------------------------------------------
# sweep.py  gm/ID tables for nfet_01v8 and pfet_01v8
# ----------------------------------------------------------------------
"""Writes build/gmid/CORNER/DEVICE_L.csv from ngspice DC sweeps through the kit.

Generated tables, not committed. Each row is one gate bias at |VDS| = 0.9 V
and a 5 um wide, single-finger device, normalised per um of width.
"""

import argparse
import os
import pathlib
import subprocess
import sys

import numpy as np

KIT = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/combined"

# ---- corners, as the locked limits name them ---------------------------
CORNERS = {
    "tt":   {"process": "tt", "temp": 27,  "vdd": 1.80, "rescap": "nom"},
    "slow": {"process": "ss", "temp": -40, "vdd": 1.62, "rescap": "high"},
    "fast": {"process": "ff", "temp": 85,  "vdd": 1.98, "rescap": "low"},
}

DEVICES = {"nfet": "sky130_fd_pr__nfet_01v8", "pfet": "sky130_fd_pr__pfet_01v8"}
LENGTHS = [0.15, 0.3, 0.5, 1.0]
WIDTH = 5.0
VDS = 0.9
COLUMNS = ["vgs", "id_per_um", "gm_id", "ft_ghz", "gm_gds", "cgg_ff_per_um", "vth", "vdsat"]


def header(corner):
    c = CORNERS[corner]
    rc = {"nom": "typical", "high": "high", "low": "low"}[c["rescap"]]
    files = [
        f"continuous/parameters_fet_{c['process']}.spice",
        f"continuous/parameters_res_{c['rescap']}.spice",
        f"continuous/parameters_cap_{c['rescap']}.spice",
        "continuous/models_global.spice",
        "continuous/models_fet.spice",
        f"corners/{c['process']}.spice",
        f"rescap/res_{rc}__cap_{rc}.spice",
    ]
    lines = [".param MC_MM_SWITCH=0 MC_PR_SWITCH=0 corner_factor=1",
             ".param process_mc_factor=1 mismatch_factor=1"]
    lines += [f".include {KIT / f}" for f in files]
    lines.append(f".temp {c['temp']}")
    return "\n".join(lines)


def deck(corner, device, length, out):
    sign = 1 if device == "nfet" else -1
    inst = f"@m.xm1.m{DEVICES[device]}"
    params = ["id", "gm", "gds", "cgg", "vth", "vdsat"]
    saves = " ".join(f"{inst}[{p}]" for p in params)
    ad = 0.29 * WIDTH
    pd = 2 * (WIDTH + 0.29)
    return f"""gm/ID sweep {device} L={length} {corner}
{header(corner)}
VD  d  0  {sign * VDS}
VG  g  0  0
XM1 d  g  0  0  {DEVICES[device]}  W={WIDTH} L={length} nf=1
+   ad={ad:.4f} as={ad:.4f} pd={pd:.4f} ps={pd:.4f}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save {saves}
dc VG 0 {sign * 1.8} {sign * 0.01}
wrdata {out} {saves}
.endc
.end
"""


def table(corner, device, length, folder):
    raw = folder / f"{device}_{length}.raw.txt"
    path = folder / f"{device}_{length}.sp"
    path.write_text(deck(corner, device, length, raw))
    run = subprocess.run(["ngspice", "-b", str(path)], capture_output=True, text=True)
    if run.returncode != 0 or not raw.exists():
        sys.exit(f"ngspice failed on {path}:\n{run.stdout[-2000:]}{run.stderr[-2000:]}")

    data = np.loadtxt(raw, skiprows=1)
    vgs, ids, gm, gds, cgg, vth, vdsat = (data[:, k] for k in range(7))
    ids = np.abs(ids)
    keep = ids > 1e-12
    gm_id = gm[keep] / ids[keep]
    rows = np.column_stack([
        np.abs(vgs[keep]),
        ids[keep] / WIDTH,
        gm_id,
        gm[keep] / (2 * np.pi * np.abs(cgg[keep])) / 1e9,
        gm[keep] / gds[keep],
        np.abs(cgg[keep]) / WIDTH * 1e15,
        np.abs(vth[keep]),
        np.abs(vdsat[keep]),
    ])
    if not np.all(np.isfinite(rows)):
        sys.exit(f"non-finite values in {raw}")
    out = folder / f"{device}_L{length}.csv"
    np.savetxt(out, rows, delimiter=",", header=",".join(COLUMNS), comments="", fmt="%.6g")
    return out


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--out", default="build/gmid")
    parser.add_argument("--corners", nargs="*", default=list(CORNERS))
    args = parser.parse_args()

    for corner in args.corners:
        folder = pathlib.Path(args.out) / corner
        folder.mkdir(parents=True, exist_ok=True)
        for device in DEVICES:
            for length in LENGTHS:
                print(table(corner, device, length, folder))


if __name__ == "__main__":
    main()
