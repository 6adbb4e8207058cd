import json
import math
import shutil
import subprocess
import sys
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest

from loipix import matrix, model
from loipix.errors import MeasurementError
from loipix.linearity import LAW_CHARGES

CASE = Path(__file__).parent / "cases/matrix_run"
ROOT = Path(__file__).resolve().parent.parent
PIXELS = 200


@pytest.fixture
def run_folder(tmp_path):
    folder = tmp_path / "run"
    shutil.copytree(CASE, folder)
    return folder


def log_of(folder, number=2):
    return folder / f"spec/trim/typical_sample_{number}/command.log"


def parameters_of(folder):
    return folder / "spec/model/typical/model_parameters.json"


def test_case_run_is_read():
    run = matrix.read_run(CASE)
    assert len(run["logs"]) == 4
    assert run["logs"][1]["code"] == 3
    assert run["parameters"]["typical"].noise_v == 0.00185
    assert "slow_cold" not in run["parameters"]
    assert run["files"][0] == "report.json"


def test_spreads_are_mean_and_sample_sigma():
    spread = matrix.spreads(matrix.read_run(CASE)["logs"])
    assert spread["untrimmed_e"][0] == pytest.approx(177.5)
    assert spread["untrimmed_e"][1] == pytest.approx(np.std([150, 260, 90, 210], ddof=1))
    assert spread["step_e"] == pytest.approx((71.5, np.std([70, 80, 62, 74], ddof=1)))


def test_largest_residual_of_the_code_line():
    # sample 1 has code 1 bent by 3 e-, the others by less
    assert matrix.line_residual_e(matrix.read_run(CASE)["logs"]) == pytest.approx(3.0, abs=1e-9)


def test_trim_picks_by_pulse_threshold():
    drawn = {"untrimmed_e": np.array([100.0, 180.0]), "step_e": np.array([60.0, 60.0]),
             "offset_e": np.array([10.0, 40.0])}
    codes, static = matrix.trim(drawn)
    # pulse thresholds 200 at code 5, and 190 (not 250) at code 3
    assert list(codes) == [5, 3]
    assert static == pytest.approx([190.0, 150.0])


def test_pixel_with_the_corner_gain_and_threshold_has_the_corner_tot():
    typical = matrix.read_run(CASE)["parameters"]["typical"]
    tots = matrix.tot_matrix(typical, [typical.gain_v_per_e], [model.threshold_e(typical)])
    assert tots[0] == pytest.approx(model.tot_s(typical, LAW_CHARGES), rel=1e-12)


def test_noise_hit_rate_of_a_typical_pixel():
    # 0.00148 V through the discriminator over 55 uV/e- is 26.9 e- of ENC
    typical = matrix.read_run(CASE)["parameters"]["typical"]
    rates, thresholds, enc = matrix.noise_hits(typical, typical, [55e-6, 55e-6], [200.0, 100.0])
    expected_enc = 0.00148 / 55e-6
    assert enc == pytest.approx([expected_enc, expected_enc], rel=1e-12)
    assert thresholds == pytest.approx([200.0, 100.0])
    assert rates == pytest.approx([7e5 * math.exp(-200.0 ** 2 / (2 * expected_enc ** 2)),
                                   7e5 * math.exp(-100.0 ** 2 / (2 * expected_enc ** 2))], rel=1e-9)


def test_noise_hits_at_another_corner_scale_threshold_and_gain():
    # the corner's static threshold in electrons is 1.2 times the typical one, its gain 1.1 times
    typical = matrix.read_run(CASE)["parameters"]["typical"]
    corner = replace(typical, corner="fast_hot", gain_v_per_e=1.1 * typical.gain_v_per_e,
                     small_gain_v_per_e=1.1 * typical.small_gain_v_per_e, cf_f=typical.cf_f / 1.1,
                     threshold_v=1.32 * typical.threshold_v, noise_v=0.0022, disc_noise_v=0.0018, nu0_hz=1.5e6)
    rates, thresholds, enc = matrix.noise_hits(corner, typical, [50e-6], [200.0])
    assert thresholds == pytest.approx([240.0], rel=1e-9)
    assert enc == pytest.approx([0.0018 / 55e-6], rel=1e-9)
    assert rates == pytest.approx([1.5e6 * math.exp(-0.5 * (240.0 / (0.0018 / 55e-6)) ** 2)], rel=1e-9)


def test_summary_gives_noise_hits_at_every_corner(run_folder):
    corner = run_folder / "spec/model/fast_hot/model_parameters.json"
    corner.parent.mkdir(parents=True)
    data = json.loads(parameters_of(run_folder).read_text())
    data["parameters"].update(corner="fast_hot", noise_v=0.0024, nu0_hz=1.2e6)
    corner.write_text(json.dumps(data))
    summary, _ = matrix.simulate(matrix.read_run(run_folder), PIXELS)
    hits = summary["noise_hits"]["corners"]
    assert list(hits) == ["typical", "fast_hot"]
    assert hits["typical"]["nu0_khz"] == pytest.approx(700.0)
    assert hits["fast_hot"]["threshold_e"] == hits["typical"]["threshold_e"]
    assert hits["fast_hot"]["mean_hz"] > hits["typical"]["mean_hz"] > 0
    assert 0 <= hits["typical"]["above_1hz_share"] <= hits["fast_hot"]["above_1hz_share"] <= 1
    assert "threshold" in summary["noise_hits"]["note"]


def test_same_seed_gives_the_same_matrix():
    run = matrix.read_run(CASE)
    first, first_arrays = matrix.simulate(run, PIXELS, seed=5)
    second, second_arrays = matrix.simulate(run, PIXELS, seed=5)
    assert first == second
    assert np.array_equal(first_arrays["counts_after"], second_arrays["counts_after"])
    other, _ = matrix.simulate(run, PIXELS, seed=6)
    assert other["threshold_e"] != first["threshold_e"]


def test_trimming_reduces_the_dispersion():
    summary, _ = matrix.simulate(matrix.read_run(CASE), PIXELS)
    thresholds = summary["threshold_e"]
    assert thresholds["trimmed_static"]["sigma"] < thresholds["untrimmed_static"]["sigma"] / 2
    assert thresholds["trimmed_pulse"]["mean"] == pytest.approx(matrix.TARGET_E, abs=10.0)
    fits = summary["fit"]
    assert fits["after"]["threshold_e"]["sigma"] < fits["before"]["threshold_e"]["sigma"] / 2
    assert fits["after"]["noise_e"]["mean"] == pytest.approx(0.00185 / 55.15e-6, rel=0.05)
    assert summary["dispersion"]["transistor_e"] == 26.4
    assert "Isat" in summary["note"]


def test_missing_run_folder_fails(tmp_path):
    with pytest.raises(MeasurementError, match="run folder not found"):
        matrix.read_run(tmp_path / "nothing")


def test_missing_parameter_file_fails(run_folder):
    parameters_of(run_folder).unlink()
    with pytest.raises(MeasurementError, match="not found"):
        matrix.read_run(run_folder)


def edit_parameters(folder, change):
    path = parameters_of(folder)
    data = json.loads(path.read_text())
    change(data["parameters"])
    path.write_text(json.dumps(data))


@pytest.mark.parametrize("change", [
    lambda values: values.pop("isat_a"),
    lambda values: values.update(cf_f="2.4e-15"),
    lambda values: values.update(noise_v=float("nan")),
    lambda values: values.update(gain_v_per_e=None),
    lambda values: values.update(mf_length=1e-6),
    lambda values: values.pop("nu0_hz"),
    lambda values: values.update(nu0_hz=-7e5),
])
def test_garbled_parameter_file_fails(run_folder, change):
    edit_parameters(run_folder, change)
    with pytest.raises(MeasurementError):
        matrix.read_run(run_folder)


def test_parameter_file_that_is_not_json_fails(run_folder):
    path = parameters_of(run_folder)
    path.write_text(path.read_text()[:-20])
    with pytest.raises(MeasurementError, match="not a parameter file"):
        matrix.read_run(run_folder)


def test_garbled_corner_file_fails_too(run_folder):
    corner = run_folder / "spec/model/fast_hot/model_parameters.json"
    corner.parent.mkdir(parents=True)
    corner.write_text("{}")
    with pytest.raises(MeasurementError):
        matrix.read_run(run_folder)


@pytest.mark.parametrize("old, new", [
    ("code = 3\n", "code = three\n"),
    ("code = 3\n", "code = 3.5\n"),
    ("code = 3\n", "code = 9\n"),
    ("trim_step_e = 80.00\n", "trim_step_e = nan\n"),
    ("trim_step_e = 80.00\n", "trim_step_e: 80.00\n"),
    ("trim_step_e = 80.00\n", "trim_step_e = 80.00\nwarning: slow ramp\n"),
    ("trim_step_e = 80.00\n", "trim_step_e = 80.00\ntrim_step_e = 80.00\n"),
    ("trim_step_e = 80.00\n", "trim_step_e = 80.00\ntrim_span_e = 560.00\n"),
    ("trim_step_e = 80.00\n", ""),
    ("thr_code5_e = 378.50\n", ""),
])
def test_garbled_trim_log_fails(run_folder, old, new):
    path = log_of(run_folder)
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new))
    with pytest.raises(MeasurementError):
        matrix.read_run(run_folder)


def test_missing_trim_sample_fails(run_folder):
    log_of(run_folder, 3).unlink()
    with pytest.raises(MeasurementError, match="trim log not found"):
        matrix.read_run(run_folder)
    shutil.rmtree(log_of(run_folder, 3).parent)
    with pytest.raises(MeasurementError, match="numbered"):
        matrix.read_run(run_folder)


def test_too_few_trim_samples_fail(run_folder):
    for number in (3, 4):
        shutil.rmtree(log_of(run_folder, number).parent)
    with pytest.raises(MeasurementError, match="at least 3"):
        matrix.read_run(run_folder)


@pytest.mark.parametrize("text", [
    "",
    "{",
    '{"version": "1.6c", "verdict": "OPEN", "figures": {}}',
    '{"version": "1.6c", "verdict": "OPEN", "figures": {"spec.threshold_dispersion": "26.4"}}',
    '{"version": "1.6c", "figures": {"spec.threshold_dispersion": 26.4}}',
])
def test_garbled_report_fails(run_folder, text):
    (run_folder / "report.json").write_text(text)
    with pytest.raises(MeasurementError):
        matrix.read_run(run_folder)


def test_script_fails_in_one_line(tmp_path):
    result = subprocess.run([sys.executable, str(ROOT / "scripts/matrix.py"), str(tmp_path / "nothing")],
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert result.stderr.strip().startswith("matrix:")
    assert len(result.stderr.strip().splitlines()) == 1
