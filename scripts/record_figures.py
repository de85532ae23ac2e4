#!/usr/bin/env python3
"""Collect every figure of a signoff run into a record under runs/."""

import argparse
import csv
import datetime
import pathlib
import re
import sys

FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)\s*$")


def figures(folder):
    """Figures printed by a run's deck or command and its post script, in the order printed."""
    found = []
    for name in ("run.log", "post.log", "command.log"):
        path = folder / name
        if path.exists():
            for line in path.read_text(errors="replace").splitlines():
                match = FIGURE.match(line)
                if match:
                    found.append((match.group(1), float(match.group(2))))
    return found


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", help="the run's folder, build/signoff/NAME")
    parser.add_argument("out", help="CSV to write, with the table beside it as .md")
    parser.add_argument("--command", required=True, help="the command that made the run, for the header")
    parser.add_argument("--verdict", help="the run's last line, which must begin with SIGNOFF PASS")
    options = parser.parse_args()
    folder = pathlib.Path(options.folder)
    out = pathlib.Path(options.out)
    stamp = f"written by {options.command} on {datetime.date.today()}"

    # Copy the row table with the verdict
    table = folder / "spec" / "table.md"
    if not table.exists():
        print(f"record: {table}: no such file", file=sys.stderr)
        return 1
    out.with_suffix(".md").write_text(f"<!-- {stamp} -->\n\n{table.read_text()}\n{options.verdict or ''}\n")

    # List every figure of every run, and every run that printed none
    runs = sorted(path.parent for path in (folder / "spec").glob("*/*/run.log"))
    empty = 0
    with open(out, "w", newline="") as handle:
        handle.write(f"# {stamp}\n")
        writer = csv.writer(handle)
        writer.writerow(["bench", "corner", "figure", "value"])
        for run in runs:
            bench, corner = run.parent.name, run.name
            found = figures(run)
            print(f"record: {bench} at {corner}, {len(found)} figures", flush=True)
            if not found:
                empty += 1
                writer.writerow([bench, corner, "", "no figure"])
            for name, value in found:
                writer.writerow([bench, corner, name, f"{value:.6g}"])
    print(f"record: wrote {out} and {out.with_suffix('.md')}, {len(runs)} runs, {empty} without a figure", flush=True)

    # Fail on a run that was not signed off, once its record is written
    if options.verdict is not None and not options.verdict.startswith("SIGNOFF PASS"):
        print(f"record: the run ended {options.verdict or 'with no verdict'!r}, not SIGNOFF PASS", file=sys.stderr)
        return 1
    return 1 if empty or not runs else 0


if __name__ == "__main__":
    sys.exit(main())
