#!/usr/bin/env python3
"""Sweep the sizing tables at each corner and collect them under build/sizing/CORNER/."""

import argparse
import pathlib
import shutil
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
CONFIG = "sizing/sizing.toml"
BENCHES = {
    "sizing_gmid": {"gmid_nmos.txt": "gmid_nmos.txt", "gmid_pmos.txt": "gmid_pmos.txt"},
    "sizing_inverter": {"inverter.txt": "inverter.txt"},
    "sizing_autozero": {"autozero_switch.txt": "autozero_switch.txt", "run.log": "autozero_loop.log"},
}
CORNERS = ["tt_1p20V_27C", "ss_1p08V_m40C", "sf_1p08V_m40C"]


def main() -> int:
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", action="append", help="corner name, repeatable (default: tt, ss cold, sf cold)")
    args = parser.parse_args()

    for corner in args.corner or CORNERS:
        target = ROOT / "build" / "sizing" / corner
        target.mkdir(parents=True, exist_ok=True)
        for bench, tables in BENCHES.items():
            subprocess.run(["signoff", "sim", CONFIG, bench, "--corner", corner], cwd=ROOT, check=True)
            run = ROOT / "build" / "signoff" / f"sizing.sim.{bench}" / "spec" / bench / corner
            for table, name in tables.items():
                source = run / table
                if not source.is_file():
                    print(f"{bench} at {corner} wrote no {table}", file=sys.stderr)
                    return 1
                shutil.copy(source, target / name)
    return 0


if __name__ == "__main__":
    sys.exit(main())
