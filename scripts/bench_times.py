#!/usr/bin/env python3
"""HIPRIM bench times from a sign-off run's folders."""

import pathlib
import sys


def main(top="build/signoff"):
    decks = [(deck, deck.with_name("run.log")) for deck in pathlib.Path(top).glob("*/spec/*/*/run.sp")]
    commands = [(command, command.with_name("command.log"))
                for command in pathlib.Path(top).glob("*/spec/*/*/command.log.cmd")]
    runs = sorted(decks + commands)
    if not runs:
        print(f"bench times: no run folders under {top}", file=sys.stderr)
        return 1

    # Sum each bench's runs, from the deck's or command's writing to the log's last line
    totals = {}
    for deck, log in runs:
        if not log.exists():
            continue
        configuration = deck.parents[3].name
        bench = deck.parents[1].name
        seconds = max(0.0, log.stat().st_mtime - deck.stat().st_mtime)
        count, total, longest = totals.get((configuration, bench), (0, 0.0, 0.0))
        totals[(configuration, bench)] = (count + 1, total + seconds, max(longest, seconds))

    print(f"{'configuration':24s} {'bench':18s} {'runs':>5s} {'run s':>8s} {'longest s':>10s}")
    for (configuration, bench), (count, total, longest) in sorted(totals.items(), key=lambda item: -item[1][1]):
        print(f"{configuration:24s} {bench:18s} {count:5d} {total:8.0f} {longest:10.0f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(*sys.argv[1:]))
