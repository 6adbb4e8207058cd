#!/usr/bin/env python3
"""Fill the generated tables of doc/datasheet.rst from the sign-off run, the schematic run,
the model bench and the matrix.

Run `make datasheet` after `make signoff`, `make results` and `make matrix`. Each block between
".. begin generated: NAME" and ".. end generated: NAME" is replaced; the rest of the file is
written by hand.
"""

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from loipix import model  # noqa: E402
from loipix.errors import MeasurementError  # noqa: E402
from loipix.hits import charge_times  # noqa: E402
from loipix.results import (CORNERS, MATRIX, ROW_NOTES, SCHEMATIC_RUN, SIGNOFF_RUN, figures_of,  # noqa: E402
                            limit_text, matrix_summary, model_figures, model_values, nested, noise_places,
                            row_values, run_name, spec_rows)
from loipix.waveform import read_columns  # noqa: E402

DATASHEET = ROOT / "doc/datasheet.rst"
PENDING = ROOT / "signoff/pending"

# benches that isolate one block and simulate its schematic inside the sign-off run
BLOCK_BENCHES = {"loop", "discharge", "replica_loop", "model"}

MODEL_LINES = [
    ("cf_ff", "fF", "Cf, OUT to IN at 20 kHz"),
    ("isat_pa", "pA", "Isat, feedback block"),
    ("gain_uv_per_e", "uV/e-", "gain at 1000 e-"),
    ("loss_e", "e-", "charge lost before the peak at 1000 e-"),
    ("peak_ns", "ns", "charge to peak"),
    ("rise_tau_ns", "ns", "rise time constant"),
    ("baseline_mv", "mV", "OUT at rest"),
    ("leakage_shift_mv", "mV", "baseline shift from 0 to 10 pA"),
    ("threshold_e", "e-", "static threshold, code 3"),
    ("hysteresis_mv", "mV", "hysteresis"),
    ("delay_rise_ns", "ns", "rising delay"),
    ("delay_fall_ns", "ns", "falling delay"),
    ("enc_e", "e- rms", "ENC"),
    ("model_toa_1000e_ns", "ns", "ToA at 1000 e-, model"),
    ("tot_1000e_ns", "ns", "ToT at 1000 e-, transistors"),
    ("model_tot_1000e_ns", "ns", "ToT at 1000 e-, model"),
    ("tot_1500e_ns", "ns", "ToT at 1500 e-, transistors"),
    ("model_tot_1500e_ns", "ns", "ToT at 1500 e-, model"),
    ("tot_error_pct", "%", "model error at 1500 e-"),
    ("model_linearity_pct", "% FS", "ToT linearity, 300 to 3000 e-, model"),
]


def number(value):
    return "" if value is None else f"{value:.4g}"


def list_table(header, rows, widths=None):
    lines = [".. list-table::", "   :header-rows: 1"]
    if widths:
        lines.append("   :widths: " + " ".join(str(width) for width in widths))
    lines.append("")
    for row in [header] + rows:
        lines.append(f"   * - {row[0]}".rstrip())
        lines += [f"     - {cell}".rstrip() for cell in row[1:]]
    return "\n".join(lines)


def relative(path):
    path = Path(path)
    return str(path.relative_to(ROOT)) if path.is_relative_to(ROOT) else str(path)


def runs_block():
    return list_table(["Source", "Run", "Report"], [
        ["extracted", "`signoff run signoff/loipix.toml` (`make signoff`), build/signoff/loipix", run_name(SIGNOFF_RUN)],
        ["schematic", "`make results`, build/signoff/loipix_schematic", "signoff sim, no verdict"],
        ["model", "model bench of the sign-off run, and `make matrix` (build/matrix)",
         f"matrix of {relative(matrix_summary()['source']['run'])}"],
    ], [12, 50, 38])


def rows_block():
    sources = {"extracted": row_values(SIGNOFF_RUN), "schematic": row_values(SCHEMATIC_RUN),
               "model": model_values()}
    lines = []
    for row in spec_rows():
        bench = row["figure"].split(".")[0]
        limit = limit_text(row) + (", stretch" if row.get("stretch") else "")
        name = f"`{row['name']}`" + (f": {ROW_NOTES[row['name']]}" if row["name"] in ROW_NOTES else "")
        first = True
        for source, values in sources.items():
            cells = [values.get((row["name"], corner)) for corner in CORNERS]
            if all(cell is None for cell in cells):
                continue
            label = "extracted run, block schematic" if source == "extracted" and bench in BLOCK_BENCHES else source
            lines.append([name if first else "", limit if first else "", row.get("unit", "") if first else "",
                          label] + [number(cell) for cell in cells])
            first = False
        if first:
            lines.append([name, limit, row.get("unit", ""), "not measured", "", "", ""])
    return list_table(["Row", "Limit", "Unit", "Source"] + CORNERS, lines, [22, 14, 8, 16, 10, 10, 10])


def pending_block():
    rows = []
    for line in PENDING.read_text().splitlines():
        if not line.strip() or line.startswith("#"):
            continue
        key, _, reason = line.partition(" ")
        rows.append([f"`{key}`", reason.strip()])
    return list_table(["Item", "Reason and best figure"], rows, [25, 75]) if rows else "No row is open."


def model_block():
    found = model_figures()
    rows = [[text, unit] + [number(found[corner].get(name)) for corner in CORNERS] for name, unit, text in MODEL_LINES]
    return list_table(["Figure", "Unit"] + CORNERS, rows, [40, 10, 15, 15, 15])


def matrix_block():
    summary = matrix_summary()
    rows = [[text, number(nested(summary, path))] for path, text in [
        (("threshold_e", "untrimmed_static", "sigma"), "static threshold before trim, rms (e-)"),
        (("threshold_e", "trimmed_static", "mean"), "static threshold after trim, mean (e-)"),
        (("threshold_e", "trimmed_static", "sigma"), "static threshold after trim, rms (e-)"),
        (("threshold_e", "trimmed_pulse", "mean"), "pulse threshold after trim, mean (e-)"),
        (("fit", "before", "threshold_e", "sigma"), "s-curve threshold before trim, rms (e-)"),
        (("fit", "before", "not_fitted",), "pixels whose scan before trim holds no full s-curve"),
        (("fit", "after", "threshold_e", "sigma"), "s-curve threshold after trim, rms (e-)"),
        (("fit", "after", "noise_e", "mean"), "s-curve noise after trim, mean (e- rms)"),
        (("outside_trim_range",), "pixels outside the trim range"),
        (("line_residual_e",), "largest distance of a sample's threshold from its code line (e-)"),
    ]]
    rows += [[f"ToT at {entry['charge_e']:.0f} e-, mean and rms over {entry['fired']} pixels (ns)",
              f"{entry['mean_ns']:.0f} +- {entry['sigma_ns']:.0f}"] for entry in summary["tot"][::3]]
    text = list_table(["Figure", "Matrix"], rows, [70, 30])
    dispersion = summary["dispersion"]
    text += (f"\n\nThe matrix's rms threshold after trim is {dispersion['matrix_trimmed_static_e']:.1f} e-, against "
             f"{dispersion['transistor_e']:.1f} e- over the {summary['samples']} transistor samples of the same run, "
             f"a ratio of {dispersion['ratio']:.2f}.")
    return text


def noise_hits_block():
    summary = matrix_summary()
    hits = nested(summary, ("noise_hits",))
    enc = row_values(SIGNOFF_RUN)
    rows = []
    for corner in CORNERS:
        if corner not in hits["corners"]:
            continue
        found = hits["corners"][corner]
        rows.append([corner, number(enc.get(("enc", corner))), number(found["enc_e"]["mean"]),
                     number(found["threshold_e"]["mean"]), number(found["nu0_khz"]), f"{found['mean_hz']:.3g}",
                     f"{100 * found['above_1hz_share']:.3g}"])
    text = list_table(["Corner", "ENC, extracted (e- rms)", "ENC through the discriminator, mean (e- rms)",
                       "Static threshold, mean (e-)", "nu0 (kHz)", "Noise hits, mean (Hz)",
                       "Pixels above 1 Hz (%)"], rows, [12, 14, 16, 14, 12, 16, 16])
    return text + (f"\n\nThe {summary['pixels']} pixels are trimmed to a pulse "
                   f"threshold of {hits['target_e']:.0f} e- at typical. {hits['note']}.")


def peaks_block():
    rows = []
    for corner in CORNERS:
        parameters = model.load(SIGNOFF_RUN / f"spec/model/{corner}/model_parameters.json")
        time, (_hit, out) = read_columns(SIGNOFF_RUN / f"spec/hits/{corner}/hits_code3.txt", ["hit", "out"])
        for charge, start in charge_times():
            rest = out[(time > start - 0.5e-6) & (time < start)]
            after = out[(time > start) & (time < start + 3e-6)]
            if rest.size == 0 or after.size == 0:
                raise MeasurementError(f"the hits waveform of {corner} does not cover {charge} e-")
            transistors = after.max() - rest.mean()
            predicted = float(model.peak_v(parameters, charge))
            rows.append([corner, f"{charge}", f"{transistors * 1e3:.2f}", f"{predicted * 1e3:.2f}",
                         f"{100 * (predicted / transistors - 1):+.1f}"])
    return list_table(["Corner", "Charge (e-)", "Transistors (mV)", "Model (mV)", "Model error (%)"], rows)


def noise_block():
    rows = []
    for corner in CORNERS:
        log = SIGNOFF_RUN / f"spec/noise/{corner}/post.log"
        shares = {name: value for name, value in figures_of(log).items() if name.startswith("share_")}
        places = noise_places(log)
        for name, share in shares.items():
            device = name.removeprefix("share_").removesuffix("_pct")
            rows.append([corner, f"{device} ({places.get(device, 'named in the schematic')})", f"{share:.1f}"])
    return list_table(["Corner", "Device (drain, gate, source, bulk)", "Share (%)"], rows, [15, 65, 20])


def main():
    blocks = {"runs": runs_block, "rows": rows_block, "pending": pending_block, "model": model_block,
              "peaks": peaks_block, "matrix": matrix_block, "noise": noise_block,
              "noise_hits": noise_hits_block}
    text = DATASHEET.read_text()
    try:
        for name, make in blocks.items():
            begin, end = f".. begin generated: {name}\n", f".. end generated: {name}\n"
            if begin not in text or end not in text:
                sys.exit(f"datasheet: {DATASHEET} has no block {name}")
            head, rest = text.split(begin, 1)
            _, tail = rest.split(end, 1)
            note = f".. generated by scripts/datasheet.py\n\n"
            text = f"{head}{begin}{note}{make()}\n\n{end}{tail}"
    except (MeasurementError, KeyError) as error:
        sys.exit(f"datasheet: {error}; run `make signoff`, `make results` and `make matrix` first")
    DATASHEET.write_text(text)
    print(f"datasheet: {relative(DATASHEET)} written from {relative(SIGNOFF_RUN)}, {relative(SCHEMATIC_RUN)} "
          f"and {relative(MATRIX)}")


if __name__ == "__main__":
    main()
