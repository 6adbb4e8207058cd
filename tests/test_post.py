import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest
from rawfile import write_raw

from loipix.linearity import discharge_tot

ROOT = Path(__file__).resolve().parent.parent
CHARGES = np.linspace(300.0, 3000.0, 10)


def run(script, folder):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, str(ROOT / "benches" / script)], cwd=ROOT, env=environment,
                          capture_output=True, text=True, timeout=60)


def figures(result):
    assert result.returncode == 0, result.stderr
    values = {}
    for line in result.stdout.splitlines():
        match = re.fullmatch(r"(\w+) = (\S+)", line)
        assert match, f"not a figure line: {line!r}"
        values[match[1]] = float(match[2])
    return values


def write_spectrum(folder, freq, density):
    # wrdata writes the scale again in front of every vector
    lines = [f" {f:.8e}  {d:.8e}" for f, d in zip(freq, density)]
    (folder / "noise_spectrum.txt").write_text("\n".join(lines) + "\n")


def flat_noise(folder):
    freq = np.logspace(3, 8, 51)
    write_spectrum(folder, freq, np.full_like(freq, 1e-7))
    (folder / "gain.txt").write_text("7.0e-05\n")
    write_raw(folder / "noise_devices.raw", ["frequency", "onoise_spectrum", "onoise_n.xpixel.xmf.nsg13_lv_nmos"],
              [[f, 1e-7, 1e-7] for f in freq])


def test_noise_post_known_answer(tmp_path):
    flat_noise(tmp_path)
    rms = 1e-7 * np.sqrt(100e6 - 1e3)
    values = figures(run("noise_post.py", tmp_path))
    assert set(values) == {"enc_e", "onoise_uv", "share_xmf_pct"}
    assert values["share_xmf_pct"] == pytest.approx(100, rel=1e-6)
    assert values["onoise_uv"] == pytest.approx(rms * 1e6, rel=1e-3)
    assert values["enc_e"] == pytest.approx(rms / 70e-6, rel=1e-3)


@pytest.mark.parametrize("name", ["noise_spectrum.txt", "gain.txt", "noise_devices.raw"])
def test_noise_post_missing_file_fails(tmp_path, name):
    flat_noise(tmp_path)
    (tmp_path / name).unlink()
    result = run("noise_post.py", tmp_path)
    assert result.returncode != 0
    assert name in result.stderr


@pytest.mark.parametrize("name, text", [
    ("gain.txt", "gain = 7e-5\n"),
    ("gain.txt", "7e-5\n7e-5\n"),
    ("gain.txt", "0\n"),
    ("gain.txt", "nonsense\n"),
    ("gain.txt", ""),
    ("noise_spectrum.txt", " 1.0e+03  1.0e-07\n 1.0e+08  Error\n"),
    ("noise_spectrum.txt", " 1.0e+04  1.0e-07\n 1.0e+08  1.0e-07\n"),
])
def test_noise_post_garbled_input_fails(tmp_path, name, text):
    flat_noise(tmp_path)
    (tmp_path / name).write_text(text)
    result = run("noise_post.py", tmp_path)
    assert result.returncode != 0
    assert result.stderr.startswith("noise_post:")
    assert result.stdout == ""


def pulse_lines(rises, tots_ns, stop, vdd):
    time, hit = [0.0], [0.0]
    for rise, tot in zip(rises, tots_ns):
        fall = rise + tot * 1e-9
        time += [rise - 1e-9, rise + 1e-9, fall - 1e-9, fall + 1e-9]
        hit += [0.0, vdd, vdd, 0.0]
    time.append(stop)
    hit.append(0.0)
    return "\n".join(f" {t:.12e}  {h:.6e}" for t, h in zip(time, hit)) + "\n"


def write_hit_wave(folder, tots_ns, vdd=1.2, arrival=150e-9, train_ns=None):
    """HIT as the tot deck writes it: each charge alone at 2 us, then the train, every 8 us from 10 us."""
    for charge, tot in zip(CHARGES, tots_ns):
        (folder / f"tot_single_{charge:.0f}.txt").write_text(pulse_lines([2e-6 + arrival], [tot], 9e-6, vdd))
    rises = [10e-6 + index * 8e-6 + arrival for index in range(len(tots_ns))]
    train = tots_ns if train_ns is None else train_ns
    (folder / "tot_wave.txt").write_text(pulse_lines(rises, train, 90e-6, vdd))


def run_tot(folder, vdd="1.2"):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder), SIGNOFF_VDD=vdd)
    return subprocess.run([sys.executable, str(ROOT / "benches" / "tot_post.py")], cwd=ROOT, env=environment,
                          capture_output=True, text=True, timeout=60)


def test_tot_post_straight_line(tmp_path):
    write_hit_wave(tmp_path, 50.0 + 0.4 * CHARGES)
    values = figures(run_tot(tmp_path))
    assert values["linearity_pct"] == pytest.approx(0.0, abs=1e-3)
    assert values["tot_3000e_ns"] == pytest.approx(1250.0, rel=1e-4)
    assert values["tot_300e_ns"] == pytest.approx(170.0, rel=1e-4)
    assert values["train_tot_3000e_change_pct"] == pytest.approx(0.0, abs=1e-3)


def test_tot_post_train_against_single_pulses(tmp_path):
    single = 50.0 + 0.4 * CHARGES
    write_hit_wave(tmp_path, single, train_ns=single * 0.95)
    values = figures(run_tot(tmp_path))
    assert values["linearity_pct"] == pytest.approx(0.0, abs=1e-3)
    assert values["train_tot_3000e_change_pct"] == pytest.approx(-5.0, abs=0.01)


def test_tot_post_discharge_law(tmp_path):
    # 70 uV/e-, threshold 200 e-, 27 C, Cf 2.2 fF, Isat 100 pA
    tots = discharge_tot(70e-6 * CHARGES, 70e-6 * 200, 100e-12, 2.2e-15, 0.025865) * 1e9
    write_hit_wave(tmp_path, tots)
    values = figures(run_tot(tmp_path))
    assert values["linearity_pct"] == pytest.approx(3.4, abs=0.05)
    assert values["tot_3000e_ns"] == pytest.approx(tots[-1], rel=1e-4)


def test_tot_post_missing_file_fails(tmp_path):
    result = run_tot(tmp_path)
    assert result.returncode != 0
    assert "tot_single_300.txt" in result.stderr
    write_hit_wave(tmp_path, 50.0 + 0.4 * CHARGES)
    (tmp_path / "tot_wave.txt").unlink()
    result = run_tot(tmp_path)
    assert result.returncode != 0
    assert "tot_wave.txt" in result.stderr


def test_tot_post_missing_pulse_fails(tmp_path):
    write_hit_wave(tmp_path, 50.0 + 0.4 * CHARGES)
    (tmp_path / "tot_single_1200.txt").write_text(" 0.0  0.0\n 9.0e-06  0.0\n")
    result = run_tot(tmp_path)
    assert result.returncode != 0
    assert "no rising edge" in result.stderr

    write_hit_wave(tmp_path, 50.0 + 0.4 * CHARGES)
    lines = (tmp_path / "tot_wave.txt").read_text().splitlines()
    # the fourth pulse of the train (1200 e-) is dropped, so its window holds no rising edge
    del lines[13:17]
    (tmp_path / "tot_wave.txt").write_text("\n".join(lines) + "\n")
    result = run_tot(tmp_path)
    assert result.returncode != 0
    assert "no hit for 1200 e- in the train" in result.stderr


def test_tot_post_needs_the_supply(tmp_path):
    write_hit_wave(tmp_path, 50.0 + 0.4 * CHARGES)
    environment = {key: value for key, value in os.environ.items() if key != "SIGNOFF_VDD"}
    environment["SIGNOFF_DIR"] = str(tmp_path)
    result = subprocess.run([sys.executable, str(ROOT / "benches" / "tot_post.py")], cwd=ROOT, env=environment,
                            capture_output=True, text=True, timeout=60)
    assert result.returncode != 0
    assert "SIGNOFF_VDD" in result.stderr


@pytest.mark.parametrize("text", [
    "",
    " 1.0e-05  0.0\n 2.0e-05  nan\n",
    " 1.0e-05  0.0\n 2.0e-05\n",
    "time hit\n 1.0e-05  0.0\n",
    " 1.0e-05  0.0\n 9.0e-05  0.0\n",
])
def test_tot_post_garbled_input_fails(tmp_path, text):
    write_hit_wave(tmp_path, 50.0 + 0.4 * CHARGES)
    (tmp_path / "tot_single_300.txt").write_text(text)
    result = run_tot(tmp_path)
    assert result.returncode != 0
    assert result.stderr.startswith("tot_post:")
    assert result.stdout == ""
