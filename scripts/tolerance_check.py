#!/usr/bin/env python3
"""Rerun the pulse and tot benches at typical with ten times tighter tolerances and compare.

Each bench is first run by `signoff sim`; its deck is then run again by ngspice with abstol,
chgtol and vntol ten times smaller, and both sets of figures are printed. Any figure that
moves by more than 0.5 % fails the check.
"""

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from loipix.results import figures  # noqa: E402

CONFIG = "signoff/loipix.toml"
BENCHES = {"pulse": "benches/pulse_post.py", "tot": "benches/tot_post.py"}
FIGURES = {"pulse": ["gain_uv_per_e", "toa_ns", "tot_ns"], "tot": ["tot_300e_ns", "tot_3000e_ns", "linearity_pct"]}
TIGHTER = {"abstol": "1e-16", "chgtol": "1e-21", "vntol": "1e-8"}
LIMIT_PCT = 0.5


def main():
    failed = False
    for bench, post in BENCHES.items():
        subprocess.run(["signoff", "sim", CONFIG, bench, "--corner", "typical"], cwd=ROOT, check=True,
                       capture_output=True)
        source = ROOT / f"build/signoff/loipix.sim.{bench}/spec/{bench}/typical"
        target = ROOT / f"build/tolerance/{bench}"
        target.mkdir(parents=True, exist_ok=True)
        deck = (source / "run.sp").read_text()
        (target / "cells.spice").write_text((source / "cells.spice").read_text())
        for option, value in TIGHTER.items():
            deck, count = re.subn(rf"(?m)^(\.option .*\b{option}=)\S+", rf"\g<1>{value}", deck)
            if count != 1:
                sys.exit(f"tolerance_check: {option} not found once in the options of {bench}")
        (target / "run.sp").write_text(deck)

        environment = dict(os.environ, SPICE_USERINIT_DIR=str(ROOT / f"build/signoff/loipix.sim.{bench}/spice"),
                           SIGNOFF_DIR=str(target), SIGNOFF_VDD="1.2")
        run = subprocess.run(["ngspice", "-b", "run.sp"], cwd=target, env=environment, capture_output=True, text=True)
        if run.returncode != 0 or re.search(r"(?m)^\s*Error", run.stdout + run.stderr):
            sys.exit(f"tolerance_check: ngspice failed on {target / 'run.sp'}")
        tight = figures(subprocess.run([sys.executable, str(ROOT / post)], cwd=ROOT, env=environment,
                                       capture_output=True, text=True, check=True).stdout)
        normal = figures(subprocess.run([sys.executable, str(ROOT / post)], cwd=ROOT,
                                        env=dict(environment, SIGNOFF_DIR=str(source)),
                                        capture_output=True, text=True, check=True).stdout)
        for name in FIGURES[bench]:
            if name not in tight or name not in normal:
                sys.exit(f"tolerance_check: {bench} printed no {name}")
            change = 100 * abs(tight[name] - normal[name]) / abs(normal[name])
            verdict = "ok" if change <= LIMIT_PCT else "MOVED"
            failed |= change > LIMIT_PCT
            print(f"{bench} {name}: {normal[name]:.4g} -> {tight[name]:.4g} ({change:.3f} %) {verdict}")
    sys.exit(1 if failed else 0)


if __name__ == "__main__":
    main()
