# ----------------------------------------------------------------------
# __main__.py  command line of the model runs
# ----------------------------------------------------------------------

import argparse
import os
import sys
from pathlib import Path

from lvmeasure import MeasurementError

from .commands import bench, noise, spread, sweep, unit
from .netlist import NetlistError
from .simulate import Setting, SimulationError

ROOT = Path(__file__).resolve().parents[1]


def _number(value):
    if isinstance(value, int):
        return str(value)
    return f"{value:.7g}"


def _run(arguments):
    if arguments.command == "unit":
        directory = os.environ.get("SIGNOFF_DIR")
        if not directory:
            raise SimulationError("SIGNOFF_DIR not set; run through signoff sim")
        return unit(directory)
    setting = Setting.from_environment(ROOT)
    if arguments.command == "spread":
        if not arguments.folder:
            raise SimulationError("spread needs the folder of a unit run")
        return spread(setting, ROOT / arguments.folder)
    return {"bench": bench, "sweep": sweep, "noise": noise}[
        arguments.command](setting)


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m model",
        description="Run the block simulations, compose the model and "
                    "print its figures.",
    )
    parser.add_argument("command",
                        choices=("bench", "sweep", "unit", "spread", "noise"))
    parser.add_argument("folder", nargs="?",
                        help="for spread: the signoff folder of the unit run")
    arguments = parser.parse_args(argv)

    try:
        figures = _run(arguments)
    except (SimulationError, MeasurementError, NetlistError, OSError) as error:
        # signoff reads every "name = number" line of the output as a
        # figure, so no "=" may reach it from an error message.
        text = str(error).replace("=", ":")
        print(f"model {arguments.command}: error: {text}", file=sys.stderr)
        return 1

    for name, value in figures.items():
        print(f"{name} = {_number(value)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
