#!/usr/bin/env python3
"""Run an operating-point bench of the whole macro from its settled power-up state.

At slow_cold Newton's method found no full-supply operating point of the whole
macro, even with nodesets on the hold timer and the comparator's latch: the
supply detector sits near its release level there, and whether it converged
changed with which of the hold's nodes were set. The power-up transient does
settle, so its last point in each range is given to the bench as nodesets, and
the bench's own operating point then converges from it at the bench's
tolerances.
"""

import argparse
import os
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from model.bench import SimulationError, environment, prepare, simulate  # noqa: E402
from model.fit import ParameterError, read_table  # noqa: E402

SKIPPED = {"time", "held", "since"}


class SettleError(Exception):
    """A settled state that could not be read."""


def last_point(path):
    """Node voltages at the last time point of a wrdata file with vector names."""
    if not os.path.isfile(path):
        raise SettleError(f"{os.path.basename(path)}: not written")
    with open(path) as handle:
        names = handle.readline().split()
    data = read_table(path, len(names))

    # Branch currents and the devices' own internal nodes carry '#'
    values = {name: float(value) for name, value in zip(names, data[-1]) if "#" not in name and name not in SKIPPED}
    if not values:
        raise SettleError(f"{os.path.basename(path)}: no node voltages")
    return values


def write_nodesets(path, low, high):
    """Nodesets that follow range_v, so that each range starts from its own state."""
    if set(low) != set(high):
        raise SettleError("the two ranges' settled states name different nodes")
    with open(path, "w") as handle:
        handle.write("* Written by scripts/settled_op.py from the power-up run (benches/powerup.sp)\n")
        for name in sorted(low):
            handle.write(f".nodeset v({name})={{{low[name]:.6g}*(1-range_v)+{high[name]:.6g}*range_v}}\n")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("deck", help="bench deck that includes settled.inc, such as benches/ac.sp")
    args = parser.parse_args(argv)
    try:
        folder = environment("SIGNOFF_DIR")
        prepare(folder)
        simulate(folder, "powerup", "benches/powerup.sp")
        low = last_point(os.path.join(folder, "settled_low.txt"))
        high = last_point(os.path.join(folder, "settled_high.txt"))
        write_nodesets(os.path.join(folder, "settled.inc"), low, high)
        name = os.path.splitext(os.path.basename(args.deck))[0]
        log = simulate(folder, name, args.deck)
    except (ParameterError, SimulationError, SettleError, OSError) as error:
        print(f"error: {error}", file=sys.stderr, flush=True)
        return 1
    with open(log) as handle:
        sys.stdout.write(handle.read())
    return 0


if __name__ == "__main__":
    sys.exit(main())
