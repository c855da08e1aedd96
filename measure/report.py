"""Printing figures as 'name = value' for the sign-off, and failing plainly."""

import sys

from .waves import MeasureError


def emit(name, value):
    print(f"{name} = {value:.6g}")


def main(measure):
    """Run measure(); a MeasureError ends the run with a message and exit code 1, so no figure is judged."""
    try:
        measure()
    except MeasureError as error:
        print(f"measurement failed: {error}", file=sys.stderr)
        raise SystemExit(1) from None
