#!/usr/bin/env python3
"""Residual gain of stage 1 on the drawn core: the gain deck (benches/gain.sp) with the stage 1 core
that signoff extracts and the project's netlists of every other cell, then its figures
(benches/gain_post.py). One sample without mismatch; the comparators clock on CMP1 and decide on V1
as in the converter."""
import argparse
import os
import pathlib
import subprocess
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))
from lasmir import deck  # noqa: E402


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default=os.environ.get("SIGNOFF_DIR", "build/gain_core"))
    args = parser.parse_args()
    corner, vdd, temp = deck.point()
    out = pathlib.Path(args.out)
    text = deck.plain_deck(deck.ROOT / "benches/gain.sp", corner, vdd, temp, rest=True)
    log = deck.finish(deck.start(text, out), out)
    for line in log.split("\n"):
        if line.strip().startswith(("fb_low", "fb_high")):
            print(f"# {line.strip()}")
    post = subprocess.run([sys.executable, str(deck.ROOT / "benches/gain_post.py")], capture_output=True, text=True,
                          env=dict(os.environ, SIGNOFF_DIR=str(out), SIGNOFF_VDD=str(vdd)))
    if post.returncode != 0:
        raise deck.DeckError(post.stderr.strip() or post.stdout.strip() or f"gain_post.py exited {post.returncode}")
    print(post.stdout, end="")


if __name__ == "__main__":
    try:
        main()
    except (deck.DeckError, OSError) as error:
        sys.exit(f"gain_core: {error}")
