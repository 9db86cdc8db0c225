"""Printing of bench figures."""

import sys

from lysdelta.measure import MeasureError
from lysdelta.waves import WaveError


def print_figures(bench, compute):
    """Print 'name = value' for each figure, or the reason on stderr with exit code 1."""
    try:
        result = compute()
    except (KeyError, MeasureError, WaveError) as error:
        print(f"{bench}: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    return 0
