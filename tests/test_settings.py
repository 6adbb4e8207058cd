import pytest

from loipix.errors import MeasurementError
from loipix.settings import PATH, number, read


def test_spice_numbers():
    assert number("14m") == pytest.approx(0.014)
    assert number("3.5n") == pytest.approx(3.5e-9)
    assert number("10k") == pytest.approx(1e4)
    assert number("0.40") == pytest.approx(0.4)
    assert number("2meg") == pytest.approx(2e6)


def test_garbled_numbers_fail():
    for text in ("", "abc", "1.2.3", "5x"):
        with pytest.raises(MeasurementError):
            number(text)


def test_project_settings_hold_the_bench_values():
    values = read(PATH)
    for name in ("vbl", "ib_csa", "ib_cas", "ib_fb", "ib_disc", "ib_dac", "ib_th", "ref_r", "trim_r"):
        assert name in values
    assert 0.3 <= values["vbl"] <= 0.5


def test_missing_or_unreadable_settings_fail(tmp_path):
    with pytest.raises(MeasurementError):
        read(tmp_path / "absent.spice")
    (tmp_path / "empty.spice").write_text("* nothing here\n")
    with pytest.raises(MeasurementError):
        read(tmp_path / "empty.spice")
    (tmp_path / "bad.spice").write_text(".param vbl\n")
    with pytest.raises(MeasurementError):
        read(tmp_path / "bad.spice")
