#!/usr/bin/env python3
# ----------------------------------------------------------------------
# lookup.py  read a gm/ID table at a given gm/ID
# ----------------------------------------------------------------------
import argparse
import pathlib
import sys

import numpy as np


def load(folder, corner, device, length):
    path = pathlib.Path(folder) / corner / f"{device}_L{length}.csv"
    if not path.exists():
        sys.exit(f"{path} is missing: run 'make tables'")
    data = np.genfromtxt(path, delimiter=",", names=True)
    return data


def at_gm_id(data, gm_id):
    # strong-inversion branch only: gm/ID falls monotonically with VGS there
    top = int(np.argmax(data["gm_id"]))
    branch = data[top:]
    order = np.argsort(branch["gm_id"])
    row = {}
    for name in branch.dtype.names:
        row[name] = float(np.interp(gm_id, branch["gm_id"][order], branch[name][order]))
    return row


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("device", choices=["nfet", "pfet"])
    parser.add_argument("length", type=float)
    parser.add_argument("gm_id", type=float, nargs="+")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--tables", default="build/gmid")
    args = parser.parse_args()

    data = load(args.tables, args.corner, args.device, args.length)
    names = data.dtype.names
    print("  ".join(f"{n:>13}" for n in names))
    for value in args.gm_id:
        row = at_gm_id(data, value)
        print("  ".join(f"{row[n]:13.4g}" for n in names))


if __name__ == "__main__":
    main()
