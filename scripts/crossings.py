"""Each block's shortest bench at the crossings of the specification's ranges, outside CI.

Writes doc/crossings.rst. The decks are the sign-off's own benches on the schematics, with the
corner's model lines, the simulator settings of signoff/loipix.toml and, for the baseline
crossings, a copy of benches/settings.spice with VBL changed. Limits are the sign-off rows
that judge the same figures.
"""

import os
import re
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from loipix import spice  # noqa: E402
from loipix.results import figures  # noqa: E402

BENCHES = ["csa", "discharge", "replica_loop", "disc", "dac", "hits"]
POSTS = {"hits": "benches/hits_post.py"}
OUT = ROOT / "build" / "crossings"

# name, process, vdd, temp, passives, leakage, VBL
CROSSINGS = [
    ("slow and cold", "ss", 1.14, 0, "wcs", 0.0, 0.40),
    ("fast and hot at low supply", "ff", 1.14, 70, "bcs", 1e-11, 0.40),
    ("slow devices, fast passives", "ss", 1.14, 0, "bcs", 0.0, 0.40),
    ("fast devices, slow passives", "ff", 1.26, 70, "wcs", 1e-11, 0.40),
    ("slow and cold, VBL 0.30 V", "ss", 1.14, 0, "wcs", 0.0, 0.30),
    ("slow and cold, VBL 0.50 V", "ss", 1.14, 0, "wcs", 0.0, 0.50),
    ("fast and hot, VBL 0.30 V", "ff", 1.26, 70, "bcs", 1e-11, 0.30),
    ("fast and hot, VBL 0.50 V", "ff", 1.26, 70, "bcs", 1e-11, 0.50),
    ("10 pA at 0 C", "ss", 1.14, 0, "wcs", 1e-11, 0.40),
]


def limits():
    """figure -> (row, min, max) from every row of the sign-off configurations."""
    rows = {}
    for path in sorted((ROOT / "signoff").glob("*.toml")):
        for row in tomllib.loads(path.read_text()).get("spec", []):
            if row.get("stretch") or "samples" in row:
                continue
            rows[row["figure"]] = (row["name"], row.get("min"), row.get("max"))
    return rows


def settings_copy(folder, vbl):
    text = (ROOT / "benches" / "settings.spice").read_text()
    text, count = re.subn(r"\bvbl=[^\s]+", f"vbl={vbl:g}", text)
    if count != 1:
        raise RuntimeError("benches/settings.spice does not set vbl exactly once")
    (folder / "settings.spice").write_text(text)


def deck(bench, crossing, folder, options):
    _name, process, vdd, temp, passives, leakage, _vbl = crossing
    lines = (ROOT / "benches" / f"{bench}.sp").read_text().splitlines()
    out = [lines[0], spice.header(process, temp, vdd, passives, passives).rstrip(),
           f".param ileak={leakage:g}", f".option {options}"]
    own = " ".join(lines)
    out += [f".include {path}" for path in sorted((ROOT / "spice").glob("loipix_*.spice"))
            if path.name not in own]
    for line in lines[1:]:
        match = re.match(r"\.include\s+(\S+)", line, re.I)
        if match and match.group(1) == "settings.spice":
            line = f".include {folder / 'settings.spice'}"
        elif match and not match.group(1).startswith(("/", "$")):
            line = f".include {(ROOT / 'benches' / match.group(1)).resolve()}"
        out.append(line.replace("$PDK_ROOT", str(spice.PDK_ROOT)))
    return "\n".join(out) + "\n"


def run(bench, index, crossing, options, init):
    folder = OUT / f"{index}_{bench}"
    folder.mkdir(parents=True, exist_ok=True)
    settings_copy(folder, crossing[6])
    try:
        log = spice.run(deck(bench, crossing, folder, options), folder, name=bench, init=init)
        found = figures(log)
        if bench in POSTS:
            env = dict(os.environ, SIGNOFF_DIR=str(folder), SIGNOFF_VDD=str(crossing[2]))
            post = subprocess.run([sys.executable, str(ROOT / POSTS[bench])], capture_output=True,
                                  text=True, env=env, cwd=ROOT)
            if post.returncode != 0:
                return bench, index, {}, post.stderr.strip()[-200:] or "post script failed"
            found.update(figures(post.stdout))
        return bench, index, found, ""
    except (spice.SimulationError, subprocess.TimeoutExpired) as error:
        return bench, index, {}, str(error)[-200:]


def judge(bench, found, rows):
    marks = []
    for figure, (row, low, high) in rows.items():
        name = figure.split(".", 1)[1] if figure.startswith(bench + ".") else None
        if name is None or name not in found:
            continue
        value = found[name]
        met = (low is None or value >= low) and (high is None or value <= high)
        marks.append((row, name, value, met))
    return marks


def main():
    config = tomllib.loads((ROOT / "signoff" / "loipix.toml").read_text())
    options = config["spice"]["options"]
    init = config["spice"].get("init", [])
    rows = limits()
    jobs = [(bench, index, crossing) for index, crossing in enumerate(CROSSINGS) for bench in BENCHES]
    with ThreadPoolExecutor(max_workers=int(os.environ.get("CROSSING_JOBS", "4"))) as pool:
        results = list(pool.map(lambda job: run(job[0], job[1], job[2], options, init), jobs))

    lines = ["Crossings", "=========", "",
             "Generated by ``scripts/crossings.py`` (``make crossings``), outside CI, on the schematics.",
             "Each block's shortest bench runs once at each crossing of the specification's ranges",
             "with the simulator settings of the sign-off. Each figure listed is one that a sign-off row",
             "judges at the corners, and it is marked met or missed against that row's limits.",
             ""]
    misses = []
    for index, crossing in enumerate(CROSSINGS):
        name, process, vdd, temp, passives, leakage, vbl = crossing
        title = f"{name}: {process}, {vdd:g} V, {temp} C, {passives} passives, {leakage * 1e12:g} pA, VBL {vbl:.2f} V"
        lines += [title, "-" * len(title), "", ".. list-table::", "   :header-rows: 1", "",
                  "   * - Bench", "     - Figure", "     - Value", "     - Row"]
        for bench, number, found, error in results:
            if number != index:
                continue
            if error:
                lines += [f"   * - {bench}", "     - (run failed)", f"     - {error}", "     - missed"]
                misses.append(f"{name}: {bench} failed to run ({error})")
                continue
            for row, figure, value, met in judge(bench, found, rows):
                lines += [f"   * - {bench}", f"     - {figure}", f"     - {value:.4g}",
                          f"     - {row}, {'met' if met else 'missed'}"]
                if not met:
                    misses.append(f"{name}: {row} {figure} = {value:.4g}")
        lines.append("")
    lines += ["Misses", "------", ""]
    lines += [f"- {miss}" for miss in misses] or ["None."]
    (ROOT / "doc" / "crossings.rst").write_text("\n".join(lines) + "\n")
    print("\n".join(misses) or "every crossing met its rows")


if __name__ == "__main__":
    main()
