#!/usr/bin/env python3
"""Run a block testbench from benches/blocks at one corner and print its figures."""

import argparse
import os
import re
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
from sizing import kit  # noqa: E402

FIGURE = re.compile(r"^[a-z_0-9]+ = \S+$")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("deck")
    parser.add_argument("--corner", default="typical", choices=sorted(kit.CORNERS))
    args = parser.parse_args(argv)
    with open(args.deck) as handle:
        title, body = handle.readline(), handle.read()
    deck = title + kit.header(args.corner) + "\n" + body
    try:
        log = kit.run(deck, [], timeout=1800, source=ROOT)["log"]
    except kit.KitError as error:
        print(f"run_block: {error}", file=sys.stderr)
        return 1
    figures = [line for line in log.splitlines() if FIGURE.match(line.strip())]
    if not figures:
        print("run_block: the deck printed no figure", file=sys.stderr)
        return 1
    for line in figures:
        print(f"{args.corner} {line.strip()}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
