"""Whole converter on transistors at one point: static transfer, then wake-up."""
import argparse
import os
import pathlib
import subprocess
import sys

from lasmir import deck

ROOT = deck.ROOT


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--vdd", type=float, default=1.8)
    parser.add_argument("--temp", type=float, default=27)
    args = parser.parse_args()
    try:
        deck.check_point(args.corner, args.vdd, args.temp)
    except deck.DeckError as error:
        sys.exit(f"make sim: {error}")
    out = ROOT / "build/sim" / f"{args.corner}_{args.vdd:g}V_{args.temp:g}C"
    summary = out / "summary.txt"
    summary.unlink(missing_ok=True)

    # STATIC TRANSFER
    transfer = subprocess.run([sys.executable, str(ROOT / "benches/transfer.py"), "--corner", args.corner,
                               "--vdd", str(args.vdd), "--temp", str(args.temp), "--out", str(out / "transfer")],
                              capture_output=True, text=True)
    if transfer.returncode != 0:
        sys.exit(f"make sim: transfer failed: {transfer.stderr.strip() or transfer.stdout.strip()}")

    # WAKE-UP
    environment = dict(os.environ, SIGNOFF_CORNER=args.corner, SIGNOFF_VDD=str(args.vdd), SIGNOFF_TEMP=str(args.temp))
    wakeup = subprocess.run([sys.executable, str(ROOT / "benches/wakeup.py"), "--out", str(out / "wakeup")],
                            capture_output=True, text=True, env=environment)
    if wakeup.returncode != 0:
        sys.exit(f"make sim: wake-up failed: {wakeup.stderr.strip() or wakeup.stdout.strip()}")

    lines = [f"# make sim at {args.corner}, {args.vdd:g} V, {args.temp:g} C (schematic)",
             *[line for line in (transfer.stdout + wakeup.stdout).split("\n") if line and not line.startswith("#")]]
    summary.write_text("\n".join(lines) + "\n")
    print("\n".join(lines))


if __name__ == "__main__":
    main()
