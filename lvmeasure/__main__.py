# ----------------------------------------------------------------------
# __main__.py  command line, one bench at a time
# ----------------------------------------------------------------------

import argparse
import os
import sys

from .benches import (
    measure_compression,
    measure_function,
    measure_mismatch,
    measure_pga,
    measure_quadrature,
    measure_states,
    measure_switch,
    measure_wakeup,
)
from .table import MeasurementError

BENCHES = {
    "states":      measure_states,
    "compression": measure_compression,
    "wakeup":      measure_wakeup,
    "function":    measure_function,
    "pga":         measure_pga,
    "mismatch":    measure_mismatch,
    "quadrature":  measure_quadrature,
    "switch":      measure_switch,
}


def _number(value):
    if isinstance(value, int):
        return str(value)
    return f"{value:.7g}"


def _report(bench, message):
    # The runner reads every "name = number" line of a run's log as a
    # figure, so no "=" may reach the log from an error message.
    text = str(message).replace("=", ":")
    print(f"lvmeasure {bench}: error: {text}", file=sys.stderr)


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m lvmeasure",
        description="Print the figures of one bench from its tables.",
    )
    parser.add_argument("bench", choices=sorted(BENCHES))
    parser.add_argument("directory", nargs="?",
                        default=os.environ.get("SIGNOFF_DIR"),
                        help="folder of the tables (default $SIGNOFF_DIR)")
    arguments = parser.parse_args(argv)
    if not arguments.directory:
        parser.error("no folder given and SIGNOFF_DIR is not set")

    try:
        figures, errors = BENCHES[arguments.bench](arguments.directory)
    except (MeasurementError, OSError) as error:
        figures, errors = {}, [error]

    for name, value in figures.items():
        print(f"{name} = {_number(value)}")
    for error in errors:
        _report(arguments.bench, error)
    return 1 if errors else 0


if __name__ == "__main__":
    sys.exit(main())
