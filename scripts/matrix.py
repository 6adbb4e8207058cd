#!/usr/bin/env python3
"""Pixel matrix from a run folder (argument, default build/signoff/loipix) into build/matrix and doc/plots."""

import json
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from loipix import matrix, model  # noqa: E402
from loipix.errors import MeasurementError  # noqa: E402
from loipix.linearity import LAW_CHARGES  # noqa: E402

DEFAULT_RUN = ROOT / "build/signoff/loipix"
SUMMARY = ROOT / "build/matrix/summary.json"
PLOTS = ROOT / "doc/plots"
SINGLE_PIXELS = 3


def save(figure, name, source):
    figure.text(0.01, 0.005, source, fontsize=7)
    figure.tight_layout()
    figure.savefig(PLOTS / name, dpi=90)
    plt.close(figure)


def scurves(arrays, source):
    figure, axes = plt.subplots(figsize=(6, 4))
    for key, label in (("counts_before", "before trim"), ("counts_after", "after trim")):
        line, = axes.plot(matrix.SCAN_E, arrays[key].mean(axis=0) / matrix.INJECTIONS, lw=2, label=f"mean, {label}")
        for index in range(SINGLE_PIXELS):
            axes.plot(matrix.SCAN_E, arrays[key][index] / matrix.INJECTIONS, ".", ms=3, color=line.get_color(),
                      alpha=0.5)
    axes.plot([], [], ".", color="grey", label=f"pixels 1 to {SINGLE_PIXELS}")
    axes.axvline(matrix.TARGET_E, color="grey", lw=0.8, ls=":")
    axes.set_xlabel("injected charge (e-)")
    axes.set_ylabel("hit fraction")
    axes.set_xlim(matrix.SCAN_E[0], 600)
    axes.legend(fontsize=8)
    save(figure, "matrix_scurves.png", source)


def thresholds(arrays, source):
    figure, (left, right) = plt.subplots(1, 2, figsize=(6, 4))
    bins = np.arange(0, 1001, 10)
    left.hist(arrays["fits_before"][:, 0], bins=bins, alpha=0.6, label="before trim")
    left.hist(arrays["fits_after"][:, 0], bins=bins, alpha=0.6, label="after trim")
    left.set_xlim(0, 700)
    left.set_xlabel("fitted threshold (e-)")
    left.set_ylabel("pixels")
    left.legend(fontsize=8)
    noise = np.concatenate((arrays["fits_before"][:, 1], arrays["fits_after"][:, 1]))
    bins = np.linspace(np.nanmin(noise), np.nanmax(noise), 30)
    right.hist(arrays["fits_before"][:, 1], bins=bins, alpha=0.6, label="before trim")
    right.hist(arrays["fits_after"][:, 1], bins=bins, alpha=0.6, label="after trim")
    right.set_xlabel("fitted noise (e-)")
    right.legend(fontsize=8)
    save(figure, "matrix_thresholds.png", source)


def tot(summary, parameters, source):
    mean = np.array([row["mean_ns"] for row in summary["tot"]]) / 1e3
    sigma = np.array([row["sigma_ns"] for row in summary["tot"]]) / 1e3
    figure, axes = plt.subplots(figsize=(6, 4))
    axes.fill_between(LAW_CHARGES, mean - sigma, mean + sigma, alpha=0.3, label="typical, +-1 sigma of the matrix")
    axes.plot(LAW_CHARGES, mean, "o-", label="typical, matrix mean")
    for corner, corner_parameters in parameters.items():
        if corner != "typical":
            axes.plot(LAW_CHARGES, model.tot_s(corner_parameters, LAW_CHARGES) * 1e6, "--",
                      label=f"{corner}, nominal model")
    axes.set_xlabel("charge (e-)")
    axes.set_ylabel("ToT (us)")
    axes.legend(fontsize=8)
    save(figure, "matrix_tot.png", source)


def main():
    folder = Path(sys.argv[1]) if len(sys.argv) > 1 else DEFAULT_RUN
    try:
        run = matrix.read_run(folder)
        summary, arrays = matrix.simulate(run)
    except MeasurementError as error:
        sys.exit(f"matrix: {error}")

    SUMMARY.parent.mkdir(parents=True, exist_ok=True)
    SUMMARY.write_text(json.dumps(summary, indent=1) + "\n")
    shown = folder.resolve().relative_to(ROOT) if folder.resolve().is_relative_to(ROOT) else folder
    source = (f"model, {summary['pixels']} pixels drawn from {summary['samples']} trim samples of {shown} "
              f"(signoff {summary['source']['version']}), seed {summary['seed']}")
    PLOTS.mkdir(parents=True, exist_ok=True)
    scurves(arrays, source)
    thresholds(arrays, source)
    tot(summary, run["parameters"], source)

    spread = summary["threshold_e"]
    fits = summary["fit"]
    dispersion = summary["dispersion"]
    print(f"run {summary['source']['run']}: signoff {summary['source']['version']}, verdict "
          f"{summary['source']['verdict']}, {summary['samples']} trim samples")
    print(f"{summary['pixels']} pixels, seed {summary['seed']}; {summary['note']}")
    print(f"static threshold {spread['untrimmed_static']['mean']:.1f} +- {spread['untrimmed_static']['sigma']:.1f} e- "
          f"untrimmed, {spread['trimmed_static']['mean']:.1f} +- {spread['trimmed_static']['sigma']:.1f} e- trimmed; "
          f"{summary['outside_trim_range']} pixels outside the trim range")
    print(f"trimmed static sigma {dispersion['matrix_trimmed_static_e']:.1f} e- against "
          f"{dispersion['transistor_e']:.1f} e- over the transistor samples (ratio {dispersion['ratio']:.2f}); "
          f"linear code model within {summary['line_residual_e']:.1f} e-")
    for stage in ("before", "after"):
        print(f"s-curve fits {stage} trim: threshold {fits[stage]['threshold_e']['mean']:.1f} +- "
              f"{fits[stage]['threshold_e']['sigma']:.1f} e-, noise {fits[stage]['noise_e']['mean']:.1f} +- "
              f"{fits[stage]['noise_e']['sigma']:.1f} e-, {fits[stage]['not_fitted']} pixels without a full "
              f"transition from {matrix.SCAN_E[0]:g} to {matrix.SCAN_E[-1]:g} e-")
    low, high = summary["tot"][0], summary["tot"][-1]
    print(f"ToT {low['mean_ns']:.0f} +- {low['sigma_ns']:.0f} ns at {low['charge_e']:.0f} e- ({low['fired']} fire), "
          f"{high['mean_ns']:.0f} +- {high['sigma_ns']:.0f} ns at {high['charge_e']:.0f} e-")
    hits = summary["noise_hits"]
    for corner, row in hits["corners"].items():
        print(f"noise hits at {corner}: {row['mean_hz']:.3g} Hz a pixel on average, {100 * row['above_1hz_share']:.1f} % "
              f"of the pixels above 1 Hz (threshold {row['threshold_e']['mean']:.1f} +- "
              f"{row['threshold_e']['sigma']:.1f} e-, ENC {row['enc_e']['mean']:.1f} e-, nu0 {row['nu0_khz']:.0f} kHz)")
    print(hits["note"])
    print(f"wrote {SUMMARY.relative_to(ROOT)} and doc/plots/matrix_{{scurves,thresholds,tot}}.png")


if __name__ == "__main__":
    main()
