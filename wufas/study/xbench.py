"""Decision margin of the capacitive majority from an X bench log."""

import sys
from pathlib import Path

from ..spice import read_figures

COMMAND = "python3 -m wufas.study.xbench"
STATES = ("000", "001", "010", "011", "100", "101", "110", "111")
ONE_HIGH = ("001", "010", "100")
TWO_HIGH = ("011", "101", "110")
NAMES = tuple(f"x_{state}" for state in STATES) + ("vth", "pu_000")
RAMP_NAMES = ("vth_rise", "vth_fall", "x_001_again")
START_TOLERANCE = 0.001  # volts
CROSSING_TOLERANCE = 0.010  # volts



class LogError(Exception):
    """The log lacks a level, or holds one that is not a single finite number."""


def read_levels(text, names=NAMES):
    """{name: volts} for the x_ABC and vth lines of a bench log."""
    return read_figures(text, names, LogError, unit="volts")


def check_start(levels):
    """X of the copy at 000 must end where power-up left it.

    ngspice starts X at 0 V in any analysis after the first one of a session,
    without a message, so a lost .ic shows up only here.
    """
    drift = levels["x_000"] - levels["pu_000"]
    if abs(drift) > START_TOLERANCE:
        raise LogError(f"x_000 is {levels['x_000']:.6g} V but X powered up at {levels['pu_000']:.6g} V, "
                       "so the transient did not start from the power-up level")


def check_ramp(levels):
    """A threshold read on a ramp must be slow enough, and must leave X's charge alone.

    COUT_N lags X on the ramp, so the rising and falling crossings part by twice
    the lag, and their mean is the threshold only while the lag is small. X must
    also come back to its 001 level after both ramps, because the other levels
    are read after them.
    """
    spread = levels["vth_rise"] - levels["vth_fall"]
    if abs(spread) > CROSSING_TOLERANCE:
        raise LogError(f"vth_rise and vth_fall are {1000 * spread:.3g} mV apart, "
                       "so the ramp is too fast for their mean to be the threshold")
    drift = levels["x_001_again"] - levels["x_001"]
    if abs(drift) > START_TOLERANCE:
        raise LogError(f"x_001_again is {levels['x_001_again']:.6g} V but x_001 was {levels['x_001']:.6g} V, "
                       "so X lost or gained charge on the threshold ramps")


def window(levels):
    """(X1, X2): the highest X with one input high and the lowest with two."""
    return max(levels[f"x_{state}"] for state in ONE_HIGH), min(levels[f"x_{state}"] for state in TWO_HIGH)


def margin(levels):
    """min(vth - X1, X2 - vth) in volts.

    The sign is kept on purpose: a threshold outside the window means a wrong
    decision, and must not read as a healthy distance.
    """
    low, high = window(levels)
    return min(levels["vth"] - low, high - levels["vth"])


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    ramp = argv[:1] == ["--ramp"]
    if ramp:
        argv = argv[1:]
    if len(argv) != 1:
        print(f"usage: {COMMAND} [--ramp] LOG", file=sys.stderr)
        return 2
    path = Path(argv[0])
    try:
        levels = read_levels(path.read_text(errors="replace"), NAMES + RAMP_NAMES if ramp else NAMES)
        check_start(levels)
        if ramp:
            check_ramp(levels)
    except OSError as error:
        print(f"xbench: cannot read {path}: {error.strerror}", file=sys.stderr)
        return 1
    except LogError as error:
        print(f"xbench: {path}: {error}", file=sys.stderr)
        return 1
    low, high = window(levels)
    print(f"x1 = {low:.6g}")
    print(f"x2 = {high:.6g}")
    print(f"margin_mv = {1000 * margin(levels):.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
