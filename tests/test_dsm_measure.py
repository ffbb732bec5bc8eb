"""Known answers for the modulator's output measurements (scripts/dsm_measure.py)."""

import numpy as np
import pytest

import dsm_measure as m

T = 62.5e-9


def square_clock(n_edges, dt=0.1e-9, vdd=1.8, t0=10e-9):
    time = np.arange(0, t0 + (n_edges + 1) * T, dt)
    clk = np.where(((time - t0) % T) < T / 2, vdd, 0.0)
    clk[time < t0] = 0.0
    return time, clk


def dout_waves(time, codes, t0, vdd=1.8):
    """DOUT bits (MSB first): code n is presented from edge n+1 on."""
    index = np.clip(np.floor((time - t0) / T).astype(int) - 1, 0, len(codes) - 1)
    values = np.asarray(codes)[index]
    return [np.where((values >> bit) & 1, vdd, 0.0) for bit in range(6, -1, -1)]


def test_rising_edges_interpolated():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    wave = np.array([0.0, 0.0, 2.0, 2.0])
    assert m.rising_edges(time, wave, 0.5) == pytest.approx([1.25])


def test_samples_recover_codes_in_order():
    codes = [3, 100, 64, 1, 127, 0]
    time, clk = square_clock(len(codes) + 1)
    edges, got = m.samples(time, clk, dout_waves(time, codes, 10e-9), 1.8, T)
    assert list(got[: len(codes)]) == codes
    assert edges[0] == pytest.approx(10e-9, abs=0.2e-9)


def test_samples_reject_wrong_period():
    time, clk = square_clock(6)
    with pytest.raises(m.MeasureError, match="period"):
        m.samples(time, clk, dout_waves(time, [1] * 6, 10e-9), 1.8, 2 * T)


def test_ideal_codes_sign_and_scale():
    edges = np.array([0.0, T])
    assert m.ideal_codes(edges, T, lambda t: np.full_like(t, m.FS_V)) == pytest.approx([127.0, 127.0])
    assert m.ideal_codes(edges, T, lambda t: np.full_like(t, -m.FS_V)) == pytest.approx([0.0, 0.0])
    half = m.ideal_codes(edges, T, lambda t: np.full_like(t, 0.5 * m.FS_V))
    assert half == pytest.approx([95.25, 95.25])


def test_ideal_codes_average_the_high_half_period():
    # A ramp of 1 V/s over [0, T/2] averages to T/4 volts.
    got = m.ideal_codes(np.array([0.0]), T, lambda t: t)
    assert got[0] == pytest.approx(m.MID + m.FS_CODES * (T / 4) / m.FS_V)


def test_worst_average_error_known_and_both_orders():
    ideal = np.full(40, 63.5)
    early = ideal.copy()
    early[:8] += 0.635 * 3          # 3% FS for one window at the start
    late = ideal.copy()
    late[-8:] -= 0.635 * 1.5        # 1.5% FS the other way at the end
    assert m.worst_average_error_pctfs(early, ideal) == pytest.approx(3.0)
    assert m.worst_average_error_pctfs(late, ideal) == pytest.approx(1.5)
    both = ideal.copy()
    both[:8] += 0.635 * 1.5
    both[-8:] -= 0.635 * 3
    assert m.worst_average_error_pctfs(both, ideal) == pytest.approx(3.0)
    both = ideal.copy()
    both[:8] += 0.635 * 3
    both[-8:] -= 0.635 * 1.5
    assert m.worst_average_error_pctfs(both, ideal) == pytest.approx(3.0)


def test_average_error_at_is_signed():
    ideal = np.full(30, 63.5)
    codes = ideal - 1.27
    assert m.average_error_at_pctfs(codes, ideal, 20) == pytest.approx(-2.0)
    assert m.average_error_at_pctfs(ideal + 1.27, ideal, 20) == pytest.approx(2.0)
    with pytest.raises(m.MeasureError):
        m.average_error_at_pctfs(codes, ideal, 3)


def test_settle_clock():
    ideal = np.full(60, 120.65)
    codes = ideal.copy()
    codes[:18] = 63.5        # far off through sample 17
    # averages ending at 25 and later hold samples 18.. only
    assert m.settle_clock(codes, ideal, 0, 2.0) == 25
    assert m.settle_clock(np.full(60, 63.5), ideal, 0, 2.0) is None


def test_spike_count():
    codes = np.full(40, 64.0)
    codes[20] = 64 + 30
    assert m.spike_count(codes) == 1
    assert m.spike_count(np.full(40, 64.0)) == 0


def test_mean_power():
    time = np.linspace(0, 1e-6, 101)
    got = m.mean_power_mw(time, 1.8, np.full(101, 100e-6), 1.2, np.full(101, 10e-6), 5e-6, 0, 1e-6)
    assert got == pytest.approx(1.8 * 100e-3 + 1.2 * 10e-3 + 1.8 * 5e-3)
    with pytest.raises(m.MeasureError):
        m.mean_power_mw(time, 1.8, np.zeros(101), 1.2, np.zeros(101), 5e-6, 0, 2e-6)


def test_read_wrdata(tmp_path):
    good = tmp_path / "good.txt"
    good.write_text("0 1 0 2\n1e-9 1.5 1e-9 2.5\n")
    time, data = m.read_wrdata(good, ["a", "b"])
    assert list(time) == [0, 1e-9] and list(data["b"]) == [2, 2.5]
    with pytest.raises(m.MeasureError, match="can't read"):
        m.read_wrdata(tmp_path / "missing.txt", ["a"])
    bad = tmp_path / "bad.txt"
    bad.write_text("0 1 0 2\n1e-9 x 1e-9 2\n")
    with pytest.raises(m.MeasureError, match="not a number"):
        m.read_wrdata(bad, ["a", "b"])
    short = tmp_path / "short.txt"
    short.write_text("0 1 0\n")
    with pytest.raises(m.MeasureError, match="columns"):
        m.read_wrdata(short, ["a", "b"])


def two_rings(f_a, f_b, d0, span=10e-6, dt=2e-9, vdd=1.8):
    """Tap-0 square waves of two rings: ring A ahead of ring B by d0 cycles at time 0."""
    time = np.arange(0, span, dt)
    phase_a = f_a * time + d0
    phase_b = f_b * time
    wave = lambda phase: np.where((phase % 1.0) < 0.5, vdd, 0.0)
    return time, wave(phase_a), wave(phase_b)


def test_ring_turns_no_slip_and_excursion_known():
    # 1.1 MHz both, 0.2 cycle apart: 0.05 from the range's middle, no slip
    time, a, b = two_rings(1.1e6, 1.1e6, 0.2)
    excursion, slips = m.ring_turns(time, a, b, 1.8)
    assert excursion == pytest.approx(0.05, abs=0.005)
    assert slips == 0


@pytest.mark.parametrize("rate", [0.07e6, 0.35e6])
def test_ring_turns_one_transit_counts_one(rate):
    # the span starts at ring B's first rising edge (0.91 us): 0.07 cycle a us from 0.40 reaches
    # the 0.5 fold at 1.4 us and ends at 0.96; 0.35 a us from 0.05 reaches 0.5 at 1.3 us, ends at 0.89
    d0, span = (0.40, 8e-6) if rate < 0.1e6 else (0.05, 2.4e-6)
    time, a, b = two_rings(1.1e6 + rate, 1.1e6, d0, span=span)
    excursion, slips = m.ring_turns(time, a, b, 1.8)
    assert slips == 1
    assert excursion > 0.25


def test_ring_turns_sign_free():
    # ring B ahead instead: d runs the other way, and a transit still counts one
    # from 0.10 (0.04 at the span's start) to -0.46: the 0 fold once
    time, a, b = two_rings(1.1e6, 1.1e6 + 0.07e6, 0.10, span=8e-6)
    assert m.ring_turns(time, a, b, 1.8)[1] == 1
    # from 0.45 (0.13 at the span's start) to -2.35: folds at 0, -0.5, -1, -1.5 and -2
    time, a, b = two_rings(1.1e6, 1.1e6 + 0.35e6, 0.45, span=8e-6)
    assert m.ring_turns(time, a, b, 1.8)[1] == 5


def test_ring_turns_stopped_ring_fails():
    time, a, _ = two_rings(1.1e6, 1.1e6, 0.2)
    with pytest.raises(m.MeasureError):
        m.ring_turns(time, a, np.zeros_like(time), 1.8)
