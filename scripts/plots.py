#!/usr/bin/env python3
"""Datasheet plots from `signoff run signoff/loipix.toml` (extracted pixel): the typical-corner
runs, and the model bench at every corner. Also a picture of the drawn pixel from build/gds.

Writes doc/plots/*.png. Run `make plots` after a sign-off run; the PNG files are committed.
"""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from loipix import model, results  # noqa: E402
from loipix.errors import MeasurementError  # noqa: E402
from loipix.linearity import LAW_CHARGES  # noqa: E402
from loipix.waveform import read_columns  # noqa: E402

RUNS = ROOT / "build/signoff/loipix/spec"
OUT = ROOT / "doc/plots"
SOURCE = "extracted pixel, typical corner, signoff run signoff/loipix.toml"
LAYOUT = ROOT / "build/gds/loipix_pixel.gds"

# layer, datatype, colour, label
LAYOUT_LAYERS = [(31, 0, "#d9c9a0", "NWell"), (1, 0, "#4caf50", "Activ"), (5, 0, "#d32f2f", "GatPoly"),
                 (8, 0, "#1e88e5", "Metal1"), (10, 0, "#8e24aa", "Metal2"), (30, 0, "#00897b", "Metal3"),
                 (50, 0, "#f4511e", "Metal4"), (67, 0, "#6d4c41", "Metal5"), (36, 0, "#fdd835", "MIM")]


def figures_of(path):
    try:
        return results.figures_of(path)
    except MeasurementError as error:
        raise SystemExit(f"plots: {error}") from None


def save(figure, name, source=SOURCE):
    figure.text(0.01, 0.005, source, fontsize=7)
    figure.tight_layout()
    figure.savefig(OUT / name, dpi=90)


def pulses():
    time, (hit, out) = read_columns(RUNS / "hits/typical/hits_code3.txt", ["hit", "out"])
    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(7, 4.5))
    top.plot(time * 1e6, out * 1e3)
    top.set_ylabel("OUT (mV)")
    top.set_title("0, 300, 1000 and 3000 e- at trim code 3")
    bottom.plot(time * 1e6, hit)
    bottom.set_ylabel("HIT (V)")
    bottom.set_xlabel("time (us)")
    save(figure, "pulses.png")


def tot():
    # ToT as benches/tot_post.py measured it in the same run
    values = figures_of(RUNS / "tot/typical/post.log")
    tots = np.array([values[f"tot_{charge:.0f}e_ns"] for charge in LAW_CHARGES]) / 1e3
    slope, offset = np.polyfit(LAW_CHARGES, tots, 1)
    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(7, 4.5), height_ratios=[2, 1])
    top.plot(LAW_CHARGES, tots, "o", label="transistors")
    top.plot(LAW_CHARGES, slope * LAW_CHARGES + offset, "-", label="least-squares line")
    top.set_ylabel("ToT (us)")
    top.legend()
    bottom.plot(LAW_CHARGES, 100 * (tots - slope * LAW_CHARGES - offset) / tots[-1], "o-")
    bottom.set_ylabel("deviation (% FS)")
    bottom.set_xlabel("charge (e-)")
    save(figure, "tot.png")


def noise():
    frequency, (density,) = read_columns(RUNS / "noise/typical/noise_spectrum.txt", ["onoise"])
    shares = {name.removeprefix("share_").removesuffix("_pct"): value
              for name, value in figures_of(RUNS / "noise/typical/post.log").items() if name.startswith("share_")}
    if not shares:
        raise SystemExit("plots: the noise post log lists no contributors")
    figure, (left, right) = plt.subplots(1, 2, figsize=(9, 3.8), width_ratios=[1, 1])
    left.loglog(frequency, density * 1e9)
    left.set_xlabel("frequency (Hz)")
    left.set_ylabel("noise at OUT (nV/sqrt(Hz))")
    left.grid(True, which="both", alpha=0.3)
    # an extracted device is a number, so it is labelled with its drain, gate and source
    places = results.noise_places(RUNS / "noise/typical/post.log")
    names = list(shares)[::-1]
    labels = [f"{name}\n{', '.join(places[name].split(', ')[:3])}" if name in places else name for name in names]
    right.barh(labels, [shares[name] for name in names])
    right.set_xlabel("share of output noise power (%)")
    right.tick_params(axis="y", labelsize=6)
    right.set_title("five largest devices, 1 kHz to 100 MHz", fontsize=9)
    save(figure, "noise.png")


def tot_corners():
    charges = np.linspace(300, 3000, 55)
    figure, axis = plt.subplots(figsize=(7, 4))
    for corner, colour in zip(results.CORNERS, ["C0", "C1", "C3"]):
        folder = RUNS / "model" / corner
        try:
            parameters = model.load(folder / "model_parameters.json")
        except MeasurementError as error:
            raise SystemExit(f"plots: {error}") from None
        values = figures_of(folder / "command.log")
        axis.plot(charges, model.tot_s(parameters, charges) * 1e6, "-", color=colour, label=f"{corner}, model")
        axis.plot([1000, 1500], [values["tot_1000e_ns"] / 1e3, values["tot_1500e_ns"] / 1e3], "o", color=colour,
                  label=f"{corner}, transistors")
    tots = [figures_of(RUNS / "tot/typical/post.log")[f"tot_{charge:.0f}e_ns"] / 1e3 for charge in LAW_CHARGES]
    axis.plot(LAW_CHARGES, tots, "x", color="C0", label="typical, transistors (tot bench)")
    axis.set_xlabel("charge (e-)")
    axis.set_ylabel("ToT (us)")
    axis.legend(fontsize=7)
    axis.grid(True, alpha=0.3)
    save(figure, "tot_corners.png", "extracted pixel, signoff run signoff/loipix.toml: model bench at each corner, "
         "tot bench at typical")


def trim():
    samples = sorted((RUNS / "trim").glob("typical_sample_*/command.log"))
    if not samples:
        raise SystemExit("plots: no trim samples under build/signoff/loipix/spec/trim")
    before, after = [], []
    for log in samples:
        values = figures_of(log)
        before.append(values["thr_untrimmed_e"])
        after.append(values["thr_trimmed_e"])
    figure, axis = plt.subplots(figsize=(7, 3.5))
    every = before + after
    bins = np.arange(20 * np.floor(min(every) / 20), 20 * np.ceil(max(every) / 20) + 20, 20)
    axis.hist(before, bins=bins, alpha=0.6, label=f"before trim, {np.std(before, ddof=1):.0f} e- rms")
    axis.hist(after, bins=bins, alpha=0.6, label=f"after trim, {np.std(after, ddof=1):.0f} e- rms")
    axis.set_xlabel("threshold (e-)")
    axis.set_ylabel("samples")
    axis.set_title(f"{len(samples)} mismatch samples")
    axis.legend()
    save(figure, "trim.png")


def layout():
    import gdstk
    from matplotlib.patches import Patch, Polygon

    if not LAYOUT.exists():
        raise SystemExit(f"plots: {LAYOUT} is missing; run `make layout` first")
    top = {cell.name: cell for cell in gdstk.read_gds(str(LAYOUT)).cells}["loipix_pixel"]
    polygons = top.get_polygons()
    figure, axis = plt.subplots(figsize=(7, 5))
    for layer, datatype, colour, _label in LAYOUT_LAYERS:
        for polygon in polygons:
            if polygon.layer == layer and polygon.datatype == datatype:
                axis.add_patch(Polygon(polygon.points, closed=True, facecolor=colour, edgecolor="none",
                                       alpha=0.45))
    (x0, y0), (x1, y1) = top.bounding_box()
    axis.set_xlim(x0, x1)
    axis.set_ylim(y0, y1)
    axis.set_aspect("equal")
    axis.set_xlabel("x (um)")
    axis.set_ylabel("y (um)")
    axis.set_title(f"loipix_pixel, {x1 - x0:.1f} x {y1 - y0:.1f} um")
    axis.legend(handles=[Patch(color=colour, alpha=0.6, label=label) for _, _, colour, label in LAYOUT_LAYERS],
                loc="upper left", bbox_to_anchor=(1.01, 1), fontsize=7)
    figure.text(0.01, 0.005, "drawn pixel, build/gds/loipix_pixel.gds from make layout", fontsize=7)
    figure.tight_layout()
    figure.savefig(OUT / "layout.png", dpi=90)


def main():
    OUT.mkdir(parents=True, exist_ok=True)
    for plot in (pulses, tot, tot_corners, noise, trim, layout):
        plot()
        print(f"plots: {plot.__name__} written")


if __name__ == "__main__":
    main()
