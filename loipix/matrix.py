"""Pixel matrix drawn from the trim samples of a sign-off run, trimmed, scanned and fitted."""

import math
import re
from dataclasses import replace
from pathlib import Path

import numpy as np

from loipix import model, scurve
from loipix.errors import MeasurementError
from loipix.files import read_json
from loipix.linearity import LAW_CHARGES
from loipix.trim import CODES, dispersion, pick_code

PIXELS = 1000
SEED = 1
TARGET_E = 200.0
SCAN_E = np.arange(0.0, 1001.0, 10.0)
INJECTIONS = 100
CORNERS = ("typical", "slow_cold", "fast_hot")
MIDDLE_CODE = 3.5

LOG_NAMES = [f"thr_code{code}_e" for code in CODES] + [
    "gain_uv_per_e", "trim_step_e", "thr_untrimmed_e", "thr_trimmed_e", "code", "pulse_offset_e",
    "check_agreement_steps", "errors_trimmed", "pulse_trimmed_e"]
SPREADS = {"untrimmed_e": "thr_untrimmed_e", "step_e": "trim_step_e", "offset_e": "pulse_offset_e",
           "gain_uv_per_e": "gain_uv_per_e"}
ISAT_NOTE = ("Mf's own mismatch (Isat spread) is not in the matrix, because the sign-off's mismatch run "
             "measures thresholds and gain only")
NOISE_HIT_NOTE = ("Noise hits follow Rice's formula with the corner's nu0 and ENC, both through the discriminator's "
                  "bandwidth. A pixel's trimmed threshold "
                  "and gain are taken from the typical samples to another corner by that corner's nominal static "
                  "threshold and gain over the typical ones, since the mismatch run covers the typical corner only")
NOISE_HIT_LIMIT_HZ = 1.0


# run folder

def read_log(path):
    """Figures of one trim sample; every line must be 'name = number' with a known name."""
    if not path.is_file():
        raise MeasurementError(f"{path}: trim log not found")
    values = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        match = re.fullmatch(r"(\w+) = (\S+)", line.strip())
        if not match or match[1] not in LOG_NAMES or match[1] in values:
            raise MeasurementError(f"{path}:{number}: unexpected line {line!r}")
        try:
            value = float(match[2])
        except ValueError:
            raise MeasurementError(f"{path}:{number}: {match[2]!r} is not a number") from None
        if not math.isfinite(value):
            raise MeasurementError(f"{path}:{number}: {match[1]} is {match[2]}")
        values[match[1]] = value
    missing = [name for name in LOG_NAMES if name not in values]
    if missing:
        raise MeasurementError(f"{path}: missing {', '.join(missing)}")
    if values["code"] not in CODES:
        raise MeasurementError(f"{path}: code {values['code']:g} is not a trim code")
    return values


def read_report(path):
    report = read_json(path, "report")
    if not isinstance(report.get("figures"), dict):
        raise MeasurementError(f"{path}: no figures")
    for key in ("version", "verdict"):
        if not isinstance(report.get(key), str):
            raise MeasurementError(f"{path}: no {key}")
    dispersion_e = report["figures"].get("spec.threshold_dispersion")
    if isinstance(dispersion_e, bool) or not isinstance(dispersion_e, (int, float)) \
            or not math.isfinite(dispersion_e) or dispersion_e <= 0:
        raise MeasurementError(f"{path}: spec.threshold_dispersion is {dispersion_e!r}")
    return report


def read_run(folder):
    """Report, trim samples and corner parameters of a run folder."""
    folder = Path(folder)
    if not folder.is_dir():
        raise MeasurementError(f"{folder}: run folder not found")
    report = read_report(folder / "report.json")

    samples = {}
    for path in (folder / "spec/trim").glob("typical_sample_*"):
        number = path.name.removeprefix("typical_sample_")
        if not number.isdigit():
            raise MeasurementError(f"{path}: not a sample folder")
        samples[int(number)] = path / "command.log"
    if len(samples) < 3:
        raise MeasurementError(f"{folder / 'spec/trim'}: {len(samples)} trim samples, at least 3 are needed")
    if sorted(samples) != list(range(1, len(samples) + 1)):
        raise MeasurementError(f"{folder / 'spec/trim'}: samples are not numbered 1 to {len(samples)}")
    logs = [read_log(samples[number]) for number in sorted(samples)]

    parameters = {"typical": model.load(folder / "spec/model/typical/model_parameters.json")}
    for corner in CORNERS[1:]:
        path = folder / f"spec/model/{corner}/model_parameters.json"
        if path.exists():
            parameters[corner] = model.load(path)

    files = ["report.json"] + [str(samples[number].relative_to(folder)) for number in sorted(samples)]
    files += [f"spec/model/{corner}/model_parameters.json" for corner in parameters]
    return {"folder": folder, "report": report, "logs": logs, "parameters": parameters, "files": files}


# pixels

def spreads(logs):
    """Mean and sample sigma of every drawn quantity over the trim samples."""
    return {name: (float(np.mean([log[key] for log in logs])), dispersion([log[key] for log in logs]))
            for name, key in SPREADS.items()}


def line_residual_e(logs):
    """Largest distance of a sample's threshold from untrimmed + step (c - 3.5)."""
    return max(abs(log[f"thr_code{code}_e"] - log["thr_untrimmed_e"] - log["trim_step_e"] * (code - MIDDLE_CODE))
               for log in logs for code in CODES)


def draw(spread, pixels, generator):
    # Each quantity is drawn on its own, because a few tens of samples say little about correlations.
    drawn = {name: generator.normal(mean, sigma, pixels) for name, (mean, sigma) in spread.items()}
    if np.any(drawn["step_e"] <= 0) or np.any(drawn["gain_uv_per_e"] <= 0):
        raise MeasurementError("a drawn pixel has a trim step or gain that is not positive")
    return drawn


def trim(drawn):
    """Code picked by pulse threshold, and the static threshold at that code."""
    codes = []
    for untrimmed, step, offset in zip(drawn["untrimmed_e"], drawn["step_e"], drawn["offset_e"]):
        pulse = {code: float(untrimmed + offset + step * (code - MIDDLE_CODE)) for code in CODES}
        codes.append(pick_code(pulse, TARGET_E)[0])
    codes = np.array(codes)
    return codes, drawn["untrimmed_e"] + drawn["step_e"] * (codes - MIDDLE_CODE)


def scan(generator, thresholds, noises):
    """Drawn counts and fitted (threshold, noise) of every pixel; NaN where the scan holds no full transition."""
    counts = np.array([scurve.draw_counts(generator, SCAN_E, threshold, noise, INJECTIONS)
                       for threshold, noise in zip(thresholds, noises)])
    fits = []
    for row in counts:
        try:
            fits.append(scurve.fit(SCAN_E, row, INJECTIONS))
        except scurve.NoTransition:
            fits.append((math.nan, math.nan))
    return counts, np.array(fits)


def tot_matrix(typical, gains_v_per_e, thresholds_e):
    """ToT at LAW_CHARGES of every pixel; NaN for a pixel whose threshold the model cannot hold."""
    tots = []
    for gain, threshold in zip(gains_v_per_e, thresholds_e):
        try:
            # both measured gains move together, so the pixel keeps the typical loss to Mf
            scale = float(gain) / typical.gain_v_per_e
            pixel = replace(typical, gain_v_per_e=float(gain), small_gain_v_per_e=typical.small_gain_v_per_e * scale,
                            threshold_v=float(threshold * gain))
        except MeasurementError:
            # trimmed under the hysteresis, so the pixel fires on its own noise and has no ToT
            tots.append(np.full(len(LAW_CHARGES), math.nan))
            continue
        tots.append(model.tot_s(pixel, LAW_CHARGES))
    return np.array(tots)


def noise_hits(corner, typical, gains_v_per_e, thresholds_e):
    """Noise-hit rate of every pixel at a corner, from its typical gain and trimmed static threshold."""
    gain_scale = corner.gain_v_per_e / typical.gain_v_per_e
    threshold_scale = model.threshold_e(corner) / model.threshold_e(typical)
    enc_e = corner.disc_noise_v / (np.asarray(gains_v_per_e, dtype=float) * gain_scale)
    thresholds_e = np.asarray(thresholds_e, dtype=float) * threshold_scale
    return np.array([model.noise_hit_rate_hz(threshold, enc, corner.nu0_hz)
                     for threshold, enc in zip(thresholds_e, enc_e)]), thresholds_e, enc_e


def noise_hit_statistics(rates, thresholds_e, enc_e, corner):
    return {"nu0_khz": corner.nu0_hz * 1e-3, "enc_e": statistics(enc_e), "threshold_e": statistics(thresholds_e),
            "mean_hz": float(np.mean(rates)), "above_1hz_share": float(np.mean(rates > NOISE_HIT_LIMIT_HZ))}


# figures

def statistics(values):
    values = np.asarray(values, dtype=float)
    kept = values[np.isfinite(values)]
    return {"mean": float(np.mean(kept)), "sigma": dispersion(kept), "pixels": int(len(kept))}


def tot_statistics(charge, tots):
    """ToT over the pixels that fire at this charge, in ns."""
    fired = tots[tots > 0]
    return {"charge_e": float(charge), "mean_ns": float(np.mean(fired) * 1e9),
            "sigma_ns": dispersion(fired * 1e9), "fired": int(len(fired)),
            "not_modelled": int(np.sum(np.isnan(tots)))}


def simulate(run, pixels=PIXELS, seed=SEED):
    """Summary of the matrix, and the arrays behind it for the plots."""
    spread = spreads(run["logs"])
    pixel_seed, scan_seed = np.random.SeedSequence(seed).spawn(2)
    drawn = draw(spread, pixels, np.random.default_rng(pixel_seed))
    codes, trimmed = trim(drawn)

    typical = run["parameters"]["typical"]
    gains = drawn["gain_uv_per_e"] * 1e-6
    noises = typical.noise_v / gains
    offsets = drawn["offset_e"]
    untrimmed_pulse, trimmed_pulse = drawn["untrimmed_e"] + offsets, trimmed + offsets
    scan_generator = np.random.default_rng(scan_seed)
    counts_before, fits_before = scan(scan_generator, untrimmed_pulse, noises)
    counts_after, fits_after = scan(scan_generator, trimmed_pulse, noises)
    tots = tot_matrix(typical, gains, trimmed)
    hits = {}
    for name, corner in run["parameters"].items():
        rates, corner_thresholds, corner_enc = noise_hits(corner, typical, gains, trimmed)
        hits[name] = noise_hit_statistics(rates, corner_thresholds, corner_enc, corner)

    outside = np.abs(trimmed_pulse - TARGET_E) > drawn["step_e"] / 2
    transistor_e = float(run["report"]["figures"]["spec.threshold_dispersion"])
    matrix_e = dispersion(trimmed)
    summary = {
        "source": {"run": str(run["folder"].resolve()), "version": run["report"]["version"],
                   "verdict": run["report"]["verdict"], "files": run["files"]},
        "pixels": pixels,
        "seed": seed,
        "samples": len(run["logs"]),
        "note": ISAT_NOTE,
        "drawn": {name: {"mean": mean, "sigma": sigma} for name, (mean, sigma) in spread.items()},
        "line_residual_e": line_residual_e(run["logs"]),
        "threshold_e": {"untrimmed_static": statistics(drawn["untrimmed_e"]),
                        "untrimmed_pulse": statistics(untrimmed_pulse),
                        "trimmed_static": statistics(trimmed),
                        "trimmed_pulse": statistics(trimmed_pulse)},
        "codes": {str(code): int(np.sum(codes == code)) for code in CODES},
        "outside_trim_range": int(np.sum(outside)),
        "fit": {"before": {"threshold_e": statistics(fits_before[:, 0]), "noise_e": statistics(fits_before[:, 1]),
                           "not_fitted": int(np.sum(np.isnan(fits_before[:, 0])))},
                "after": {"threshold_e": statistics(fits_after[:, 0]), "noise_e": statistics(fits_after[:, 1]),
                          "not_fitted": int(np.sum(np.isnan(fits_after[:, 0])))}},
        "scan": {"charges_e": [float(SCAN_E[0]), float(SCAN_E[-1]), float(SCAN_E[1] - SCAN_E[0])],
                 "injections": INJECTIONS},
        "dispersion": {"transistor_e": transistor_e, "matrix_trimmed_static_e": matrix_e,
                       "ratio": matrix_e / transistor_e},
        "tot": [tot_statistics(charge, column) for charge, column in zip(LAW_CHARGES, tots.T)],
        "noise_hits": {"target_e": TARGET_E, "note": NOISE_HIT_NOTE, "corners": hits},
    }
    arrays = {"counts_before": counts_before, "counts_after": counts_after, "fits_before": fits_before,
              "fits_after": fits_after, "tots": tots}
    return summary, arrays
