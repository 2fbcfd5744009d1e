#!/usr/bin/env python3
"""Run one committed bench deck at a corner and print its figures."""
import argparse
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from simrun.spice import ROOT, Corner, SimError, figures, prepare_committed, run  # noqa: E402


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("deck")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--param", action="append", default=[], help="NAME=VALUE after the corner's own, e.g. vdd=1.14")
    args = parser.parse_args()
    corner = Corner.named(args.corner)
    folder = Path("build/benches") / Path(args.deck).stem / "_".join([corner.name] + args.param)
    deck = prepare_committed(folder, args.deck, corner, params=args.param)
    # signoff puts the project's root in place of $ROOT, as for the CPU line at a deck's end
    deck.write_text(re.sub(r"\$ROOT\b|\$\{ROOT\}", str(ROOT), deck.read_text()))
    found = figures(run(deck))
    if not found:
        raise SimError(f"{args.deck} printed no figure")
    for name, value in found.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (SimError, OSError) as error:
        print(f"bench failed: {error}", file=sys.stderr)
        sys.exit(1)
