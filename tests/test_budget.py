import numpy as np
import pytest

from loipix.errors import MeasurementError
from loipix.noise import budget, read_raw
from rawfile import write_raw


def spectrum(first, second):
    """Two white devices; the first has a part vector that must not count twice."""
    frequency = np.logspace(3, 8, 51)
    total = np.sqrt(first ** 2 + second ** 2)
    names = ["frequency", "onoise_spectrum", "onoise_n.xa.nsg13_lv_nmos", "onoise_n.xa.nsg13_lv_nmos_idid",
             "onoise_n.xb.nsg13_lv_pmos"]
    rows = [[f, total, first, first, second] for f in frequency]
    return names, rows


def test_shares_of_two_white_devices(tmp_path):
    names, rows = spectrum(3e-9, 1e-9)
    write_raw(tmp_path / "noise.raw", names, rows)
    shares = budget(*read_raw(tmp_path / "noise.raw"))
    assert [name for name, _ in shares] == ["onoise_n.xa.nsg13_lv_nmos", "onoise_n.xb.nsg13_lv_pmos"]
    assert shares[0][1] == pytest.approx(0.9, rel=1e-6)
    assert shares[1][1] == pytest.approx(0.1, rel=1e-6)


def test_shares_come_largest_first_in_either_order(tmp_path):
    names, rows = spectrum(1e-9, 3e-9)
    write_raw(tmp_path / "noise.raw", names, rows)
    shares = budget(*read_raw(tmp_path / "noise.raw"))
    assert shares[0] == ("onoise_n.xb.nsg13_lv_pmos", pytest.approx(0.9, rel=1e-6))


def test_devices_that_do_not_add_up_fail(tmp_path):
    names, rows = spectrum(3e-9, 1e-9)
    rows = [[row[0], 2 * row[1]] + row[2:] for row in rows]
    write_raw(tmp_path / "noise.raw", names, rows)
    with pytest.raises(MeasurementError):
        budget(*read_raw(tmp_path / "noise.raw"))


def test_missing_and_garbled_raw_files_fail(tmp_path):
    with pytest.raises(MeasurementError):
        read_raw(tmp_path / "absent.raw")
    names, rows = spectrum(3e-9, 1e-9)
    write_raw(tmp_path / "noise.raw", names, rows)
    text = (tmp_path / "noise.raw").read_text()
    (tmp_path / "cut.raw").write_text(text[: len(text) // 2])
    with pytest.raises(MeasurementError):
        read_raw(tmp_path / "cut.raw")
    (tmp_path / "word.raw").write_text(text.replace("Values:\n 0", "Values:\n zero", 1))
    with pytest.raises(MeasurementError):
        read_raw(tmp_path / "word.raw")
    (tmp_path / "plain.txt").write_text("1 2 3\n")
    with pytest.raises(MeasurementError):
        read_raw(tmp_path / "plain.txt")
