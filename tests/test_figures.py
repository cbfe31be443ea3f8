import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import figures  # noqa: E402


def write(path, names, columns):
    rows = [" ".join(names)] + [" ".join(f"{value:.9e}" for value in row) for row in zip(*columns)]
    path.write_text("\n".join(rows) + "\n")


def test_window_mean_of_a_ramp():
    time = np.linspace(0, 10e-6, 101)
    assert figures.window_mean(time, 2 * time / 1e-6, 2e-6, 4e-6) == pytest.approx(6.0)


def test_window_outside_run_fails():
    time = np.linspace(0, 10e-6, 11)
    with pytest.raises(figures.BenchError):
        figures.window_mean(time, time, 8e-6, 12e-6)


def step(time, start, final, overshoot=0.0):
    rise = np.clip((time - start) / 1e-6, 0, None)
    return final * (1 - np.exp(-5 * rise)) * (time > start) + overshoot * final * np.exp(-((time - start - 2e-6) / 0.2e-6) ** 2)


def test_settling_time_known_answer():
    time = np.linspace(0, 20e-6, 20001)
    signal = step(time, 9e-6, 20.0)
    # 5% band is entered at ln(20)/5 us after the start
    expected = 9e-6 + math.log(20) / 5 * 1e-6 - 8e-6
    assert figures.settling_time(time, [signal], [20.0], t0=8e-6) == pytest.approx(expected, abs=2e-9)


def test_settling_before_t0_gives_zero():
    time = np.linspace(0, 20e-6, 2001)
    signal = step(time, 1e-6, 20.0)
    assert figures.settling_time(time, [signal], [20.0], t0=9e-6) == 0.0


def test_settling_time_takes_the_latest_signal_in_either_order():
    time = np.linspace(0, 20e-6, 20001)
    early, late = step(time, 9e-6, 20.0), step(time, 9e-6, 20.0, overshoot=0.2)
    first = figures.settling_time(time, [early, late], [20.0, 20.0], t0=8e-6)
    second = figures.settling_time(time, [late, early], [20.0, 20.0], t0=8e-6)
    assert first == second
    assert first > figures.settling_time(time, [early], [20.0], t0=8e-6) + 0.5e-6


def test_dead_circuit_fails_settling():
    time = np.linspace(0, 1e-6, 11)
    with pytest.raises(figures.BenchError):
        figures.settling_time(time, [time * 0], [0.0], t0=0.0)


def test_worst_error_and_spread_in_either_order():
    assert figures.worst_error_pct([20.4, 19.0], [20.0, 20.0]) == pytest.approx(5.0)
    assert figures.worst_error_pct([19.0, 20.4], [20.0, 20.0]) == pytest.approx(5.0)
    assert figures.spread_pct([21.0, 19.0, 20.0]) == pytest.approx(5.0)
    assert figures.spread_pct([20.0, 19.0, 21.0]) == pytest.approx(5.0)
    with pytest.raises(figures.BenchError):
        figures.worst_error_pct([1.0], [1.0, 2.0])


def test_gm_r_known_answer_and_sign():
    # gm = 100 uS, dV = 20 uA x 600 ohm: I7 - I8 = 1.2 uA, so gm R = 20 x 1.2 / 20 = 1.2
    assert figures.gm_r(10.6e-6, 9.4e-6, 20e-6) == pytest.approx(1.2)
    assert figures.gm_r(9.4e-6, 10.6e-6, 20e-6) == pytest.approx(-1.2)
    with pytest.raises(figures.BenchError):
        figures.gm_r(1e-6, 0.0, 0.0)


def test_tian_probe_recovers_a_known_loop():
    frequency = np.logspace(3, 8, 51)
    s = 2j * np.pi * frequency
    driver, load, transconductance = 1e-5 + s * 1e-12, 2e-5 + s * 2e-12, -1e-3
    denominator = driver + load - transconductance
    gain = figures.tian_loop_gain(driver / denominator, -load / denominator)
    assert np.allclose(gain, -transconductance / (driver + load))


def test_phase_margin_of_integrator_with_pole_at_unity():
    unity = 1e6
    frequency = np.logspace(3, 9, 6001)
    gain = unity / (1j * frequency) / (1 + 1j * frequency / unity)
    margin, crossover = figures.phase_margin(frequency, gain)
    ratio = math.sqrt((math.sqrt(5) - 1) / 2)
    assert crossover == pytest.approx(ratio * unity, rel=1e-3)
    assert margin == pytest.approx(90 - math.degrees(math.atan(ratio)), abs=0.05)


def test_phase_margin_of_positive_feedback_fails():
    frequency = np.logspace(3, 9, 61)
    with pytest.raises(figures.BenchError):
        figures.phase_margin(frequency, -0.5 / (1 + 1j * frequency / 1e5))


def test_read_table_missing_and_garbled(tmp_path):
    with pytest.raises(figures.BenchError):
        figures.read_table(tmp_path / "none.txt")
    (tmp_path / "bad.txt").write_text("time i_a\n0 1\n1e-6 x\n2e-6 3\n")
    with pytest.raises(figures.BenchError):
        figures.read_table(tmp_path / "bad.txt")
    (tmp_path / "narrow.txt").write_text("time i_a\n0 1\n1e-6\n2e-6 3\n")
    with pytest.raises(figures.BenchError):
        figures.read_table(tmp_path / "narrow.txt")


@pytest.mark.parametrize("first, second", [(0.80, 0.75), (0.75, 0.80)])
def test_gmr_bench_from_waveforms(tmp_path, capsys, first, second):
    time = np.linspace(0, 40e-6, 4001)
    testi = np.where(time < 22e-6, 10.6e-6, np.where(time < 32e-6, 9.4e-6, 20e-6))
    drain = np.where(time < 22e-6, first, second)
    write(tmp_path / "gmr.txt", ["time", "i_testi", "i_tail_i1", "v_drain_a", "v_tail"],
          [time, testi, time * 0 + 20e-6, drain, time * 0 + 0.4])
    figures.bench_gmr(tmp_path)
    out = capsys.readouterr().out
    assert "gmr = 1.2\n" in out
    assert "pair_vds = 0.35\n" in out
    assert "tail_v = 0.4\n" in out


def test_gmr_bench_with_dead_core_fails(tmp_path):
    time = np.linspace(0, 40e-6, 401)
    write(tmp_path / "gmr.txt", ["time", "i_testi", "i_tail_i1", "v_drain_a", "v_tail"],
          [time, time * 0 + 1e-6, time * 0, time * 0, time * 0])
    with pytest.raises(figures.BenchError):
        figures.bench_gmr(tmp_path)


def test_settling_ignores_samples_outside_the_window():
    time = np.linspace(0, 40e-6, 4001)
    signal = step(time, 9e-6, 20.0) * (time <= 31e-6)
    assert figures.settling_time(time, [signal], [20.0], t0=9e-6, until=31e-6) < 1e-6
    assert figures.settling_time(time, [signal], [20.0], t0=9e-6) > 30e-6


def test_loop_bench_with_dead_core_fails(tmp_path):
    frequency = np.logspace(3, 9, 61)
    write(tmp_path / "loop.txt", ["frequency", "re_v1", "im_v1", "re_i2", "im_i2", "i_tail_i1"],
          [frequency, frequency * 0 + 0.01, frequency * 0, frequency * 0 - 0.01, frequency * 0, frequency * 0])
    with pytest.raises(figures.BenchError):
        figures.bench_loop(tmp_path)
