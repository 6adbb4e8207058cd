import pytest

from loipix import results
from loipix.errors import MeasurementError


def test_figures_reads_name_number_lines_only():
    text = "gain_uv_per_e = 54.870\nx171 sits between out, IN\nenc_e = 3.4e+01\ntot_error_pct = -1.5\n"
    assert results.figures(text) == {"gain_uv_per_e": 54.87, "enc_e": 34.0, "tot_error_pct": -1.5}


def test_later_lines_win():
    assert results.figures("a = 1\na = 2\n") == {"a": 2.0}


def test_missing_log_fails(tmp_path):
    with pytest.raises(MeasurementError):
        results.figures_of(tmp_path / "command.log")


def test_log_without_figures_fails(tmp_path):
    path = tmp_path / "command.log"
    path.write_text("model: ngspice failed\n")
    with pytest.raises(MeasurementError):
        results.figures_of(path)


def test_nested_summary_key():
    summary = {"threshold_e": {"trimmed_static": {"sigma": 25.5}}}
    assert results.nested(summary, ("threshold_e", "trimmed_static", "sigma")) == 25.5
    with pytest.raises(MeasurementError):
        results.nested(summary, ("threshold_e", "trimmed_pulse", "sigma"))


def test_sample_rows_keep_their_largest_value(tmp_path):
    (tmp_path / "spec").mkdir()
    (tmp_path / "spec/values.csv").write_text(
        "row,where,value,unit,netlist\n"
        "gain,typical,54.5,uV/e-,configured\n"
        "function_trimmed,typical sample 2,0.0,count,configured\n"
        "function_trimmed,typical sample 9,1.0,count,configured\n"
        "function_trimmed,typical sample 10,0.0,count,configured\n")
    values = results.row_values(tmp_path)
    assert values[("gain", "typical")] == 54.5
    assert values[("function_trimmed", "typical")] == 1.0


def test_missing_values_fail(tmp_path):
    with pytest.raises(MeasurementError):
        results.row_values(tmp_path)
