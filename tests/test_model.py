"""Known answers for the loop model (model/thinring_model.py): loop, detector, lead rule, corners."""

import dataclasses
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "model"))
import thinring_model as tm  # noqa: E402


def test_xor_duty_folds():
    assert tm.xor_duty(0.1) == pytest.approx(0.2)
    assert tm.xor_duty(0.25) == pytest.approx(0.5)
    assert tm.xor_duty(0.6) == pytest.approx(0.8)
    assert tm.xor_duty(1.1) == pytest.approx(0.2)


def test_dc_input_reads_its_code():
    # +0.5 FS reads 63.5 + 31.75 = 95.25 codes on average; -0.5 FS reads 31.75 (sign and scale).
    for x, want in ((0.5, 95.25), (-0.5, 31.75)):
        codes, _ = tm.simulate(tm.Loop(), lambda t, x=x: x, 80)
        assert np.mean(codes[40:80]) == pytest.approx(want, abs=0.4)


def test_zero_input_sits_at_mid_scale():
    # 30 tap edges a cycle: the loop's ripple about the 63|64 fold reads 62 to 65.
    codes, phi1 = tm.simulate(tm.Loop(), lambda t: 0.0, 40)
    assert set(codes[8:]) <= {62, 63, 64, 65}
    assert np.mean(codes[8:]) == pytest.approx(63.5, abs=0.5)
    assert np.max(np.abs(phi1 - tm.Loop().phi1_0)) < 0.05


def test_pwm_balance_at_the_released_phase():
    # cco1 is released 0.2 cycle apart (XOR duty 0.4). With pwmdac balanced there the idle code
    # sits at mid-scale from the first clocks; balanced at duty 0.5 instead (no balance unit), the
    # O2 path must hold the code low until cco1 has integrated its way to 0.25 through the
    # input-node lag (transistors at tt: 62.0 at clocks 8 to 26, zero_in deck, with the earlier
    # guard that shorted the nodes).
    lag = dict(tau1=95e-9, tau2=14e-9, guard_resets=True)
    good, _ = tm.simulate(tm.loop_at("tt", **lag), lambda t: 0.0, 32)
    bad, phi1 = tm.simulate(tm.loop_at("tt", pwm_balance=0.5, **lag), lambda t: 0.0, 32)
    assert np.mean(good[16:32]) == pytest.approx(63.5, abs=0.1)
    assert 62.0 < np.mean(bad[16:32]) < 63.0             # low, not high: the sign of the balance
    assert 0.2 < phi1[-1] < 0.25                         # still on its way to duty 0.5
    assert tm.df_max(tm.Loop(FP=1.0, F2=0.0)) == pytest.approx(1.2)   # pwmdac's larger end


def test_edge_positions():
    assert tm.edge_positions(()) == pytest.approx(np.arange(30) / 30)
    paired = [1, 6] * 15                                  # taps bunched in pairs (DR-16)
    p = tm.edge_positions(paired)
    assert p[:4] == pytest.approx([0, 1 / 105, 7 / 105, 8 / 105])
    with pytest.raises(ValueError, match="30 positive intervals"):
        tm.edge_positions([1] * 29)


def test_code_map_and_clamp():
    det = tm.Detector(tm.Loop())
    det.sigma, det.m = 5, 8          # Q5 = 0: 64 + 5
    assert det.code() == 69
    det.m = 9                        # Q5 = 1: 80 + 15 - 5
    assert det.code() == 90
    det.m = 12
    assert det.code() == 127 and det.code(clamp=False) == 133
    det.m = 3
    assert det.code() == 0


def test_count_follows_direction_latch():
    # lead = 1 against Q5 = 0 asks for a fold; e picks which one: AND fold up (8 -> 9),
    # NOR fold down (8 -> 7); served outside the window only, after t_serve.
    for e, want in ((1, 9), (0, 7)):
        det = tm.Detector(tm.Loop())
        det.e, det.lead = e, 1
        det._serve(0.5e-9)               # inside the 2 ns window: deferred
        assert det.m == 8 and det.serve_at is None
        det._serve(10e-9)
        det._serve(11e-9)
        assert det.m == want
    det = tm.Detector(tm.Loop())
    det.m, det.e, det.lead = 15, 0, 0    # Q5 = 1, lead 0: the NOR fold above 15 is clamped
    det._serve(10e-9)
    assert det.serve_at is None and det.m == 15


def test_slip_count():
    assert tm.slips(np.array([0, 1, 0, 2, 2, 1, 0, -2])) == 2
    assert tm.slips(np.array([0, 1, -1, 0])) == 0


def test_constant_difference_slips_above_the_schemes_limit():
    # ring A's tap 0 alone keeps up at 3 MHz either way; at -12 MHz ring A runs at 3 MHz and its
    # tap 0 edges come every 167 ns (two folds): slips. Taps 0, 5, 10 of both rings written a
    # fixed 4 ns after their edges keep up; written after the sampling ring's own stages, the
    # slow ring's samples are tens of ns old when they land and overwrite the fast ring's: slips.
    loop = tm.Loop(lead="a0")
    for df in (3e6, -3e6):
        assert tm.epd_case(loop, "const", df)[0] == 0
    assert tm.epd_case(loop, "const", -12e6)[0] > 0
    three = dataclasses.replace(loop, lead="ab0_5_10")
    assert tm.epd_case(dataclasses.replace(three, t_retime=4e-9), "const", -12e6)[0] == 0
    assert tm.epd_case(dataclasses.replace(three, t_retime=-1.0), "const", -12e6)[0] > 0
    assert tm.epd_case(dataclasses.replace(loop, lead="ideal"), "const", -12e6)[0] == 0


def test_the_last_write_wins():
    det = tm.Detector(tm.Loop(lead="ab0"))
    det.updates = [(1e-9, "B", 1), (2e-9, "A", 0), (3e-9, "A", 1)]
    det.advance(0.0, 1.5e-9, 9e6, 9e6)
    assert det.lead == 1                 # B's 1
    det.advance(1.5e-9, 1.0e-9, 9e6, 9e6)
    assert det.lead == 0                 # A's 0, written later
    det.advance(2.5e-9, 1.0e-9, 9e6, 9e6)
    assert det.lead == 1 and det.last == {"A": 1, "B": 1}


def test_lead_rule():
    # a0: slow ring 9 - 4 = 5 MHz, one tap: 100 ns + 0 retiming, 8 MHz x 100 ns = 0.8 cycle.
    loop = tm.Loop(lead="a0", f2=9e6, t_retime=0.0)
    rule, span = tm.lead_rule(loop, 8e6)
    assert span == pytest.approx(100e-9) and rule == pytest.approx(0.8)
    # both rings, three taps: fast ring 13 MHz, 1/(6 x 13 MHz) + 2 ns.
    rule, span = tm.lead_rule(dataclasses.replace(loop, lead="ab0_5_10", t_retime=2e-9), 8e6)
    assert span == pytest.approx(1 / 78e6 + 2e-9)
    assert rule == pytest.approx(8e6 * (1 / 78e6 + 2e-9))


def test_corner_table_is_complete_and_errors_are_clear():
    with pytest.raises(KeyError, match="no block numbers"):
        tm.loop_at("fs_1v8_27")
    for corner in tm.CORNERS:
        loop = tm.loop_at(corner)
        assert loop.F2 > 0 and loop.FP > 0 and 0.2 < loop.a_vx < 0.6 and 5e6 < loop.f2 < 15e6
    with pytest.raises(KeyError, match="unknown lead"):
        tm.Detector(tm.Loop(lead="c7"))


def _share(tau, resets, tau_short=5e-9):
    """Average ring drive over a period, per unit of drive while CLK is high, in steady state."""
    loop = tm.Loop(tau1=tau, tau_short=tau_short, guard_resets=resets)
    n = int(round(tm.T / loop.dt))
    s, acc = 0.0, 0.0
    for period in range(40):
        for k in range(n):
            w = 1.0 if k < n // 2 else 0.0
            s = tm._lag(s, w, tau, w, loop)
            if period >= 20:
                acc += s * loop.dt
    return acc / (20 * tm.T) / 0.5


def test_input_node_lag_known_answers():
    # no lag: the drive passes at once, and nothing while the guard is shut
    loop = tm.Loop()
    assert tm._lag(0.3, 1.0, 0.0, 1.0, loop) == 1.0
    assert tm._lag(0.3, 0.0, 0.0, 0.0, loop) == 0.0
    # a node that keeps its charge passes all of it, whatever its time constant
    assert _share(100e-9, resets=False) == pytest.approx(1.0, abs=0.01)
    # shorted by the guard every period: from 0 each time, 1 - (tau/Th)(1 - exp(-Th/tau)) while
    # open, plus what is left at the short, let out in tau_short (Th = 31.25 ns)
    th = tm.T / 2
    for tau in (20e-9, 100e-9):
        left = 1 - np.exp(-th / tau)
        want = 1 - tau / th * left + left * 5e-9 / th
        assert _share(tau, resets=True) == pytest.approx(want, rel=0.03)
    # 100 ns passes about a fifth, 20 ns about 0.6 (a factor of 2 or a swapped sign fails)
    assert 0.15 < _share(100e-9, resets=True) < 0.25
    assert 0.55 < _share(20e-9, resets=True) < 0.7


def test_pwmdac_drives_in_both_phases_unless_guarded():
    # gm silent (G1 = G2 = 0), cco1 parked at 0.45 cycle: XOR duty 0.9, pwmdac's net 2 (0.9 - 0.4) FP = FP.
    # With the guard that steers only gm's currents, pwmdac moves Delta by FP T a clock; the
    # earlier guard's short cancelled it while CLK was low: FP T / 2.
    base = dict(G1=0.0, G2=0.0, F1=1e3, F2=1e3, FP=1e6, phi1_0=0.45, lead="ideal")
    for guarded, want in ((False, 1e6 * tm.T), (True, 0.5e6 * tm.T)):
        rec = {}
        tm.simulate(tm.Loop(pwm_guarded=guarded, guard_resets=guarded, **base), lambda t: 0.0, 12, record=rec)
        slope = np.polyfit(np.arange(2, 12), rec["delta"][2:12], 1)[0]
        assert slope == pytest.approx(want, rel=0.02)
