import numpy as np
import pytest

from loipix.errors import MeasurementError
from loipix.waveform import count_hits, crossings, read_columns, settle_time, tot_toa

VDD = 1.2
LEVEL = VDD / 2


def pulse(edges, stop=4e-6, step=1e-9, rise=1e-9):
    """HIT trace from 0 to VDD whose 1 ns ramps cross VDD/2 exactly at the edge times."""
    time = np.arange(0.0, stop + step / 2, step)
    hit = np.zeros_like(time)
    for rising, falling in edges:
        hit += VDD * (np.clip((time - rising) / rise + 0.5, 0, 1) - np.clip((time - falling) / rise + 0.5, 0, 1))
    return time, hit


def test_known_pulse():
    time, hit = pulse([(1.2e-6, 2.7e-6)])
    timing = tot_toa(time, hit, start=1.0e-6, level=LEVEL)
    assert timing.toa == pytest.approx(0.2e-6, abs=1e-13)
    assert timing.tot == pytest.approx(1.5e-6, abs=1e-13)


def test_known_pulse_on_coarse_uneven_steps():
    time = np.array([0.0, 1.0e-6, 1.1e-6, 1.3e-6, 2.0e-6, 2.6e-6, 2.8e-6, 3.5e-6])
    hit = np.array([0.0, 0.0, 0.0, VDD, VDD, VDD, 0.0, 0.0])
    timing = tot_toa(time, hit, start=1.0e-6, level=LEVEL)
    assert timing.toa == pytest.approx(0.2e-6, abs=1e-15)
    assert timing.tot == pytest.approx(1.5e-6, abs=1e-15)


def test_second_pulse_is_ignored():
    time, hit = pulse([(1.2e-6, 2.7e-6), (3.0e-6, 3.9e-6)])
    timing = tot_toa(time, hit, start=1.0e-6, level=LEVEL)
    assert timing.tot == pytest.approx(1.5e-6, abs=1e-13)


def test_pulse_before_start_is_skipped():
    time, hit = pulse([(0.3e-6, 0.6e-6), (1.2e-6, 2.7e-6)])
    timing = tot_toa(time, hit, start=1.0e-6, level=LEVEL)
    assert timing.toa == pytest.approx(0.2e-6, abs=1e-13)
    assert timing.tot == pytest.approx(1.5e-6, abs=1e-13)


def test_crossings_keep_their_direction():
    time, hit = pulse([(1.2e-6, 2.7e-6)])
    rising, falling = crossings(time, hit, LEVEL)
    assert rising == pytest.approx([1.2e-6], abs=1e-13)
    assert falling == pytest.approx([2.7e-6], abs=1e-13)


def test_falling_edge_first_fails():
    time, hit = pulse([(0.5e-6, 1.5e-6), (2.0e-6, 3.0e-6)])
    with pytest.raises(MeasurementError, match="already high"):
        tot_toa(time, hit, start=1.0e-6, level=LEVEL)


def test_inverted_hit_fails():
    time, hit = pulse([(1.2e-6, 2.7e-6)])
    time = time[time > 0.9e-6]
    hit = VDD - hit[-len(time):]
    with pytest.raises(MeasurementError):
        tot_toa(time, hit, start=1.0e-6, level=LEVEL)


def test_hit_that_never_falls_fails():
    time, hit = pulse([(1.2e-6, 9e-6)])
    with pytest.raises(MeasurementError, match="never falls"):
        tot_toa(time, hit, start=1.0e-6, level=LEVEL)


def test_no_rising_edge_fails():
    time, hit = pulse([])
    with pytest.raises(MeasurementError, match="no rising edge"):
        tot_toa(time, hit, start=1.0e-6, level=LEVEL)


def test_pulse_before_start_is_not_counted():
    time, hit = pulse([(0.2e-6, 0.5e-6)])
    with pytest.raises(MeasurementError, match="no rising edge"):
        tot_toa(time, hit, start=1.0e-6, level=LEVEL)


def test_count_hits_per_window():
    time, hit = pulse([(1.2e-6, 1.4e-6), (2.1e-6, 2.2e-6), (2.5e-6, 2.6e-6)])
    windows = [(0.0, 1.0e-6), (1.0e-6, 2.0e-6), (2.0e-6, 3.0e-6), (3.0e-6, 4.0e-6)]
    assert count_hits(time, hit, LEVEL, windows) == [0, 1, 2, 0]


def test_count_hits_counts_only_rising_edges():
    time, hit = pulse([(0.5e-6, 1.5e-6)])
    assert count_hits(time, hit, LEVEL, [(1.0e-6, 2.0e-6)]) == [0]


def test_read_wrdata(tmp_path):
    path = tmp_path / "tran.txt"
    path.write_text(" 0.0e+00  1.0e-01  0.0e+00  0.0e+00\n"
                    " 1.0e-06  4.0e-01  1.0e-06  1.2E+00\n")
    time, (out, hit) = read_columns(path, ["out", "hit"])
    assert time.tolist() == [0.0, 1e-6]
    assert out.tolist() == [0.1, 0.4]
    assert hit.tolist() == [0.0, 1.2]


def test_read_plain_table(tmp_path):
    path = tmp_path / "table.txt"
    path.write_text("0.0 0.1 0.0\n\n1e-6 0.4 1.2\n")
    time, (out, hit) = read_columns(path, ["out", "hit"])
    assert time.tolist() == [0.0, 1e-6]
    assert out.tolist() == [0.1, 0.4]
    assert hit.tolist() == [0.0, 1.2]


def test_read_one_vector(tmp_path):
    path = tmp_path / "points.txt"
    path.write_text("300 210.5\n600 415.0\n")
    charge, (tot,) = read_columns(path, ["tot"])
    assert charge.tolist() == [300.0, 600.0]
    assert tot.tolist() == [210.5, 415.0]


def test_missing_file_fails(tmp_path):
    with pytest.raises(MeasurementError, match="not found"):
        read_columns(tmp_path / "absent.txt", ["hit"])


def test_empty_file_fails(tmp_path):
    path = tmp_path / "empty.txt"
    path.write_text("\n  \n")
    with pytest.raises(MeasurementError, match="no data"):
        read_columns(path, ["hit"])


@pytest.mark.parametrize("text, message", [
    ("0 0 0 0\n1e-6 0.4 1e-6 nonsense\n", "line 2"),
    ("0 0 0 0\n1e-6 0.4 1e-6 nan\n", "non-finite"),
    ("0 0 0 0\n1e-6 0.4 1e-6\n", "columns"),
    ("0 0 0 0 0\n1e-6 0.4 1e-6 1 1\n", "5 columns, expected 3 or 4"),
    ("0 0 0 0\n1e-6 0.4 2e-6 1.2\n", "scale"),
])
def test_garbled_file_fails(tmp_path, text, message):
    path = tmp_path / "garbled.txt"
    path.write_text(text)
    with pytest.raises(MeasurementError, match=message):
        read_columns(path, ["out", "hit"])


def test_settle_time_of_a_known_exponential():
    time = np.linspace(0, 200e-6, 20001)
    out = 0.4 + 0.8 * np.exp(-time / 10e-6)
    settle, final = settle_time(time, out, 5e-3, 180e-6)
    # 0.8 exp(-t/tau) = 5 mV at t = tau ln(160)
    assert settle == pytest.approx(10e-6 * np.log(160), abs=2e-8)
    assert final == pytest.approx(0.4, abs=1e-6)


def test_settle_time_from_below_and_above_agree():
    time = np.linspace(0, 200e-6, 20001)
    rising, _ = settle_time(time, 0.4 - 0.3 * np.exp(-time / 5e-6), 5e-3, 180e-6)
    falling, _ = settle_time(time, 0.4 + 0.3 * np.exp(-time / 5e-6), 5e-3, 180e-6)
    assert rising == pytest.approx(falling, rel=1e-6)
    assert rising == pytest.approx(5e-6 * np.log(60), abs=2e-8)


def test_settle_time_fails_when_still_moving():
    time = np.linspace(0, 200e-6, 2001)
    with pytest.raises(MeasurementError, match="still outside"):
        settle_time(time, 0.4 + 1e3 * time, 5e-3, 180e-6)


def test_settle_time_fails_without_a_final_window():
    time = np.linspace(0, 100e-6, 1001)
    with pytest.raises(MeasurementError, match="no final value"):
        settle_time(time, np.full_like(time, 0.4), 5e-3, 180e-6)
