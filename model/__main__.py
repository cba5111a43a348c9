# ----------------------------------------------------------------------
# __main__.py  command line of the model runs
# ----------------------------------------------------------------------

import argparse
import sys
from pathlib import Path

from lvmeasure import MeasurementError

from .commands import bench
from .netlist import NetlistError
from .simulate import Setting, SimulationError

ROOT     = Path(__file__).resolve().parents[1]
COMMANDS = {
    "bench": bench,
}


def _number(value):
    if isinstance(value, int):
        return str(value)
    return f"{value:.7g}"


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m model",
        description="Run the block simulations, compose the model and "
                    "print its figures.",
    )
    parser.add_argument("command", choices=sorted(COMMANDS))
    arguments = parser.parse_args(argv)

    try:
        setting = Setting.from_environment(ROOT)
        figures = COMMANDS[arguments.command](setting)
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
