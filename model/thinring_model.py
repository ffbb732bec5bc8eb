"""Behavioural model of thinring_dsm's loop with the extended-phase detector's timing.

Analog state, in cycles, with w(t) = 1 while CLK is high (while CLK is low the guard steers the
transconductor's currents off the rings; pwmdac feeds cco2's nodes directly and drives them in
both phases, wp = 1; pwm_guarded (with --guard-shorts) models the earlier guard, whose short on
O2P/O2N also cancelled pwmdac's difference while CLK was low, wp = w):
    e(t)        = x(t) - y(t)                              error in full scales; y is the DAC's code
    v(t)        = a_vx · e(t)                              volts at gm's input (C_in/C_tot · FS)
    dphi1/dt    = w · F1 · tanh(G1 · v / F1)               cco1's phase difference, bounded (DR-6)
    df(t)       = w · F2 · tanh(G2 · v / F2)               gm's O2 path into cco2
                  + wp · FP · 2·(duty(phi1) - d0)          pwmdac steered by cco1's XOR taps,
                                                           nets to zero at duty d0 (balance unit)
    dthA/dt     = f2 + df/2,   dthB/dt = f2 - df/2         cco2's two rings, df = fA - fB
with G = gm·K (Hz/V), F = I_bound·K (Hz), FP = I_pwm·K2, K the ring's MHz per uA of difference
current. Each ring pair's input node (its diode and mirror gates) passes the drive u on with a lag,
    ds/dt = (u - s)/tau       (u as above: zero from gm while the guard is shut)
and s, not u, moves the phases (tau = 0: s = u): the guard leaves the node alone, so its charge
passes on into the rings while the guard is shut. tau1 (cco1) and tau2 (cco2) are the guard_gain
deck's fits of the nodes' relaxation at each corner (CORNERS); --tau1 and --tau2 (seconds) override
them. --guard-shorts models the earlier guard, which shorted the nodes (ds/dt = -s/tau_short while
CLK is low) and lost their charge every period (DR-28). The phase difference Delta = thA - thB counts 32 codes a cycle (mid-scale 63.5 at 0).

Detector, as the logic builds it (block contracts, "The code"; rtl/dsm_logic.sv):
    tap edges     tap k of a ring switches when its phase passes p_k or p_k + 1/2 (p from the 30
                  measured intervals of a cycle, uniform if none are given)
    Phi_k         = TA_k XOR TB_k,  Sigma = number of Phi_k high
    lead          true lead = [frac(Delta) > 1/2] (ring B ahead), sampled at the edges of the
                  scheme's taps and rings and written t_retime later, the same fixed time for
                  both rings, so that writes land in the order of their samples; the last write
                  wins (t_retime < 0: the sampling ring's own stages instead, the first cut's
                  retiming)
    direction e   = 1 when AND(Phi) (Sigma = 15) was last seen, 0 when NOR(Phi) (Sigma = 0)
    count m       m = n + 4 (n the half-cycle count, 0..7 in range); Q5 = m mod 2
    REQ           = lead XOR Q5; an event is REQ outside the window [edge, edge + t_win), and
                  moves m across the fold that e names (e = 1: the AND fold between 2j and 2j+1;
                  e = 0: the NOR fold between 2j-1 and 2j), clamped at m_lo and m_hi (0 and 15 as
                  the logic has it; 4 and 11 clamp at n = 0 and 7); the new Q5 appears t_serve
                  later and reaches REQ t_holdoff after that
    sample        at edge + t_s: code = 16·(m-4) + (Q5 ? 15 - Sigma : Sigma), 0 below m = 4 and
                  127 above m = 11; the DAC takes it at edge + t_d: y = (code - 63.5)/63.5

Loop's defaults are the block contracts' numbers ("Loop (tt)"); the block numbers measured at each
corner (CORNERS) give loop_at(corner). The epd bench's cases drive Delta open loop (epd_case,
largest_tracked); ramp_figures, step_figures and overload_figures run the whole loop as the
benches do; lead_rule is DR-21's rule; design_table and recommend size gm's O2 bound and pwmdac.

    python3 model/thinring_model.py --corner ss_1v71_m40 --lead ab0_5_10 [--epd | --design]
"""

import argparse
import bisect
import dataclasses
import math
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import dsm_measure as measure  # noqa: E402

T = 62.5e-9

# --------------------------------------------------------------------------------------------
# Block numbers per corner (schematic). Each with the bench and run that gave it; runs are
# `signoff sim signoff/thinring.toml BENCH --corner C` unless a run-folder deck is named.
#   gm2, i2b   gm bench: d(I(O2P)-I(O2N))/dVX at 0 (uA/V) and its bound (uA)
#   gm1, i1b   gm bench: the same for the O1 path
#   k2         cco2: d(fA - fB)/d(I(O2P) - I(O2N)) (MHz/uA), a deck of cco2 alone with
#              bench difference currents of +-2 and +-4 uA (k2 deck); cco2 with its reworked
#              stage (tap spacing), measured again after the rework
#   i_pwm      pwmdac: current steered from O2N to O2P when all PD lines switch (uA), DC deck
#   f2, f1     freq bench: ring frequencies at the operating point (MHz)
#   k1         cco1: d(fA - fB)/d(I(O1P) - I(O1N)) (MHz/uA), cco1_mm bench (W4 - W1)
#   a_vx       V of VXP - VXN per full scale of input over the integrating halves (avx bench:
#              chop_in, cnet, dacdrv and gm, a 0.1 FS step at 0, 0.1, 0.5 and 0.9 FS; the mean)
#   tau1, tau2 the rings' input nodes' relaxation while the guard is shut (ns), guard_gain bench
#              (`signoff sim benches/long.toml guard_gain --corner C`, its post's tau1_ns, tau2_ns)
# --------------------------------------------------------------------------------------------
CORNERS = {
    # gm: gm bench at each corner (O2 gain and bound; O1 gain and bound); k2: cco bench's
    # gain_mhz_ua, extracted pair with its taps loaded by the logic's cells (DR-35); i_pwm:
    # pwmdac's five cells of two stacked units, all PD lines high, O2P and O2N at 0.75 V (a DC deck
    # of pwmdac alone, build/pw); f2: freq bench (loaded taps, pwmdac of stacked units); a_vx: avx
    # bench with the low-Vt chop_in, mean of 0, 0.1, 0.5 and 0.9 FS; cco1 as before.
    "tt": dict(
        gm2=102.54, i2b=11.832,     # gm bench, tt (the guard that steers, low-Vt switches)
        gm1=62.316, i1b=1.130,      # gm bench, tt
        k2=1.028, i_pwm=2.38,       # cco bench, tt (loaded taps); pwmdac DC deck, tt
        f2=10.021, f1=1.0698,       # freq bench, tt
        k1=0.61825,                 # cco1_mm bench, tt (f1 0.911 MHz at 1.75 uA a ring)
        a_vx=0.31812,               # avx bench, tt (low-Vt chop_in)
        tau1_ns=57.1, tau2_ns=33.2,  # guard_gain bench, tt (the guard that steers; O1 0.946, O2 0.943 of static)
    ),
    "ss_1v71_m40": dict(
        gm2=110.12, i2b=11.685,     # gm bench, ss_1v71_m40 (low-Vt switches: the bound was 9.1)
        gm1=80.839, i1b=1.111,      # gm bench, ss_1v71_m40
        k2=0.805, i_pwm=2.36,       # cco bench, ss_1v71_m40 (loaded taps); pwmdac DC deck
        f2=9.071, f1=1.4241,        # freq bench, ss_1v71_m40
        k1=0.78263,                 # cco1_mm bench, ss_1v71_m40 (f1 1.229 MHz at 1.75 uA a ring)
        a_vx=0.33446,               # avx bench, ss_1v71_m40 (low-Vt chop_in; 0.3115 with the
                                    # standard-Vt switches, which settled with about 50 ns here)
        tau1_ns=53.5, tau2_ns=28.7,  # guard_gain bench, ss_1v71_m40 (O1 1.15, O2 1.16 of static)
    ),
    "ff_1v89_125": dict(
        gm2=89.067, i2b=11.853,     # gm bench, ff_1v89_125
        gm1=36.152, i1b=1.146,      # gm bench, ff_1v89_125
        k2=1.033, i_pwm=2.40,       # cco bench, ff_1v89_125 (loaded taps); pwmdac DC deck
        f2=9.144, f1=0.7581,        # freq bench, ff_1v89_125
        k1=0.43872,                 # cco1_mm bench, ff_1v89_125 (f1 0.646 MHz at 1.75 uA a ring)
        a_vx=0.29584,               # avx bench, ff_1v89_125 (low-Vt chop_in)
        tau1_ns=63.3, tau2_ns=37.8,  # guard_gain bench, ff_1v89_125 (O1 0.935, O2 0.889 of static)
    ),
}

# Lead schemes: the (ring, tap) pairs whose edges sample lead, and the retiming in stages
# (tap intervals of the sampling ring) from a sampling edge to lead's flop.
LEADS = {
    # ring A's tap 0 only, retimed by TA0 XOR TA1 one stage later (the first cut's logic)
    "a0": ((("A", 0),), 1),
    # tap 0 of both rings, retimed two stages later
    "ab0": ((("A", 0), ("B", 0)), 2),
    # taps 0, 5, 10 of both rings, each taken over by the pulse T(k+2) XOR T(k+4) as it ends,
    # four stages after the edge (the reworked logic, DR-21)
    "ab0_5_10": (tuple((r, k) for r in "AB" for k in (0, 5, 10)), 4),
    # lead follows the phase at once
    "ideal": (None, 0),
}


@dataclasses.dataclass
class Loop:
    a_vx: float = 0.40      # V at gm's input per full scale of error
    G2: float = 58e6        # Hz/V: gm's O2 path into cco2 (gm2 · K2)
    F2: float = 6.15e6      # Hz: its bound (i2b · K2)
    G1: float = 41e6        # Hz/V: gm's O1 path into cco1 (gm1 · K1)
    F1: float = 0.75e6      # Hz: its bound (i1b · K1)
    FP: float = 2.6e6       # Hz: pwmdac at the ends of cco1's XOR range (i_pwm · K2)
    f2: float = 9.0e6       # Hz: cco2's ring frequency at zero difference
    lead: str = "a0"        # lead scheme, a key of LEADS
    t_retime: float = 4.3e-9  # s: lead sample to its write (11 delay cells at tt); < 0: the sampling ring's stages
    t_win: float = 2.0e-9   # s: blanking window after each rising CLK edge
    t_s: float = 1.2e-9     # s: sampling tap after the rising CLK edge
    t_d: float = 3.0e-9     # s: DAC update after the edge (window, flops, drivers)
    t_serve: float = 0.5e-9  # s: event to the count's new Q5 (gate and clock-to-Q)
    t_holdoff: float = 0.0  # s: the new Q5 reaches REQ this much later (a delay chain ends the event)
    m_lo: int = 0           # count clamp (m = n + 4: four half-cycles tracked past each end)
    m_hi: int = 15
    guard: bool = True      # the guard gates gm (steers its currents off the O nodes)
    pwm_guarded: bool = False  # True: pwmdac gated too (the earlier guard's short cancelled it)
    phi1_0: float = 0.2     # cco1's ring B released 0.2 cycle from ring A (parked at stage 3; DR-7)
    pwm_balance: float = 0.4  # XOR duty at which pwmdac's steered current nets to zero (its
                              # balance unit: one more cell always into O2P), duty(phi1_0)
    dt: float = 0.1e-9      # s: integration step
    tau1: float = 0.0       # s: cco1's input node (diode and mirror gates): ring current lags the O1 current
    tau2: float = 0.0       # s: cco2's input node, the same for the O2 and pwmdac currents
    tau_short: float = 5e-9  # s: the earlier guard's short (R_on against the node capacitance)
    guard_resets: bool = False  # True: the earlier guard, which shorted the input nodes and lost their charge
    intervals: tuple = ()   # 30 tap-edge intervals of a cycle (any unit), from TA0's rising edge


def loop_at(corner, **override):
    """A Loop with the block numbers measured at `corner` (a key of CORNERS)."""
    if corner not in CORNERS:
        raise KeyError(f"no block numbers for corner {corner!r}; known: {', '.join(CORNERS)}")
    b = CORNERS[corner]
    missing = [k for k, v in b.items() if v is None]
    if missing:
        raise ValueError(f"corner {corner}: block numbers not measured yet: {', '.join(missing)}")
    k1, k2 = b["k1"] * 1e12, b["k2"] * 1e12        # Hz/A
    numbers = dict(a_vx=b["a_vx"], G2=b["gm2"] * 1e-6 * k2, F2=b["i2b"] * 1e-6 * k2,
                   G1=b["gm1"] * 1e-6 * k1, F1=b["i1b"] * 1e-6 * k1,
                   FP=b["i_pwm"] * 1e-6 * k2, f2=b["f2"] * 1e6,
                   tau1=b.get("tau1_ns", 0.0) * 1e-9, tau2=b.get("tau2_ns", 0.0) * 1e-9)
    numbers.update(override)
    return Loop(**numbers)


def df_max(loop):
    """|fA - fB| at most: gm's O2 bound plus pwmdac's larger end (Hz): FP·2·(1 - d0) at duty 1."""
    return loop.F2 + loop.FP * 2 * max(1 - loop.pwm_balance, loop.pwm_balance)


def xor_duty(phi1):
    """Duty of an XOR of two equal square waves phi1 cycles apart."""
    p = phi1 % 1.0
    return 2 * p if p < 0.5 else 2 - 2 * p


def edge_positions(intervals):
    """Phases in [0, 1) of the 30 tap edges of a cycle; edge j belongs to tap j mod 15."""
    if len(intervals) == 0:
        return np.arange(30) / 30.0
    d = np.asarray(intervals, float)
    if d.shape != (30,) or np.any(d <= 0):
        raise ValueError(f"tap spacing needs 30 positive intervals, got {d.size}")
    return np.concatenate(([0.0], np.cumsum(d)[:-1])) / d.sum()


class Detector:
    """The rings' phases, the XOR taps, lead, direction latch, count, window and sampling."""

    def __init__(self, loop):
        self.loop = loop
        self.pos = [float(p) for p in edge_positions(loop.intervals)]
        scheme, self.stages = LEADS[loop.lead] if loop.lead in LEADS else _bad_lead(loop.lead)
        self.ideal = scheme is None
        self.lead_edges = {r: set() for r in "AB"}
        for ring, tap in (scheme or ()):
            self.lead_edges[ring] |= {tap, tap + 15}
        self.th = {"A": 0.0, "B": 0.0}       # phases, cycles (reset: both at 0)
        self.nxt = {"A": 1, "B": 1}          # index of each ring's next edge (edge 0 is at 0)
        self.phi = [0] * 15
        self.sigma = 0
        self.e = 0
        self.lead = 0
        self.m = 8
        self.updates = []                    # scheduled (time, ring, lead value)
        self.last = {"A": 0, "B": 0}         # each ring's last retimed lead value
        self.serve_at = None                 # time at which an event's new count appears
        self.m_next = None
        self.q5_seen_at = 0.0                # time from which REQ sees the count's Q5

    def delta(self):
        return self.th["A"] - self.th["B"]

    def true_m(self):
        return 8 + math.floor(2 * self.delta())

    def edge_phase(self, i):
        return i // 30 + self.pos[i % 30]

    def advance(self, t, dt, f_a, f_b):
        """Move both rings over [t, t + dt] and serve what the detector does in that interval."""
        a0, b0 = self.th["A"], self.th["B"]
        a1, b1 = a0 + f_a * dt, b0 + f_b * dt
        crossings = []
        for ring, old, new, rate in (("A", a0, a1, f_a), ("B", b0, b1, f_b)):
            i = self.nxt[ring]
            p = i // 30 + self.pos[i % 30]
            while p <= new:
                crossings.append((t + (p - old) / rate, ring, i % 30))
                i += 1
                p = i // 30 + self.pos[i % 30]
            self.nxt[ring] = i
        self.th["A"], self.th["B"] = a1, b1
        if len(crossings) > 1:
            crossings.sort()
        for tc, ring, j in crossings:
            tap = j % 15
            self.phi[tap] ^= 1
            self.sigma += 1 if self.phi[tap] else -1
            if self.sigma == 15:
                self.e = 1
            elif self.sigma == 0:
                self.e = 0
            if not self.ideal and j in self.lead_edges[ring]:
                d = (a0 + f_a * (tc - t)) - (b0 + f_b * (tc - t))
                value = 1 if d % 1.0 > 0.5 else 0
                rate = f_a if ring == "A" else f_b
                retime = self.loop.t_retime if self.loop.t_retime >= 0 else self.stages / (30 * rate)
                bisect.insort(self.updates, (tc + retime, ring, value))
        t_end = t + dt
        if self.ideal:
            self.lead = 1 if (a1 - b1) % 1.0 > 0.5 else 0
        elif self.updates:
            while self.updates and self.updates[0][0] <= t_end:
                _, ring, value = self.updates.pop(0)
                self.lead = self.last[ring] = value   # the last write wins (the detector's lead latch)
        if self.serve_at is not None or self.lead != (self.m & 1):
            self._serve(t_end)

    def _serve(self, t):
        if self.serve_at is not None:
            if t < self.serve_at:
                return
            self.m, self.serve_at = self.m_next, None
            self.q5_seen_at = t + self.loop.t_holdoff
        if t < self.q5_seen_at:
            return
        in_window = (t % T) < self.loop.t_win
        if self.lead == (self.m & 1) or in_window:
            return
        m = self.m
        if self.e:                       # across the AND fold: between 2j and 2j + 1
            m = m + 1 if m % 2 == 0 else m - 1
        else:                            # across the NOR fold: between 2j - 1 and 2j
            m = m + 1 if m % 2 == 1 else m - 1
        if self.loop.m_lo <= m <= self.loop.m_hi:
            self.m_next, self.serve_at = m, t + self.loop.t_serve

    def code(self, clamp=True):
        q5 = self.m & 1
        c = 16 * (self.m - 4) + (15 - self.sigma if q5 else self.sigma)
        if clamp:
            if self.m < 4:
                return 0
            if self.m > 11:
                return 127
        return c


def _bad_lead(name):
    raise KeyError(f"unknown lead scheme {name!r}; known: {', '.join(LEADS)}")


def _lag(s, u, tau, w, loop):
    """One step of a ring's input node: ds/dt = (u - s)/tau while the guard is open; while it is
    shut (w = 0) the short pulls s to 0 in tau_short when it shorts the node itself
    (guard_resets), else the node keeps following u with the same tau (gm's part of u is zero
    then, so the node lets its charge out into the ring)."""
    if tau <= 0:
        return u
    if w == 0.0 and loop.guard_resets:
        return s * math.exp(-loop.dt / loop.tau_short) if loop.tau_short > 0 else 0.0
    return u + (s - u) * math.exp(-loop.dt / tau)


def simulate(loop, x, clocks, df_open=None, record=None):
    """Codes sampled at each rising CLK edge (edge n at n·T, reset released at edge 0).

    Closed loop for an input x(t) in full scales; or, with df_open(t, high, delta) in Hz, the
    detector alone with that ring frequency difference (high: CLK is high). Returns the codes and
    cco1's phase at every step. `record`, a dict, gets the count errors m - m_true at every step
    ("m_err") and the unclamped codes and true phases at the samples ("raw", "delta").
    """
    det = Detector(loop)
    steps = int(round(T / loop.dt))
    k_s, k_d = int(round(loop.t_s / loop.dt)), int(round(loop.t_d / loop.dt))
    phi1, y, pending = loop.phi1_0, 0.0, None
    s1 = s2 = 0.0                        # the rings' difference drive after their input nodes (Hz)
    codes, phi1_seen = [], [phi1]
    m_err, raw, deltas = [], [], []
    for n in range(clocks):
        for k in range(steps):
            t = n * T + k * loop.dt
            if k == k_s:
                pending = det.code()
                codes.append(pending)
                raw.append(det.code(clamp=False))
                deltas.append(det.delta())
            if k == k_d and pending is not None:
                y = (pending - 63.5) / 63.5
            high = k < steps // 2
            w = 1.0 if (high or not loop.guard) else 0.0
            if df_open is not None:
                df = df_open(t, high, det.delta())
            else:
                v = loop.a_vx * (x(t) - y)
                u1 = w * loop.F1 * math.tanh(loop.G1 * v / loop.F1)
                wp = w if loop.pwm_guarded else 1.0
                u2 = (w * loop.F2 * math.tanh(loop.G2 * v / loop.F2)
                      + wp * loop.FP * 2 * (xor_duty(phi1) - loop.pwm_balance))
                s1 = _lag(s1, u1, loop.tau1, w, loop)
                s2 = _lag(s2, u2, loop.tau2, w, loop)
                phi1 += s1 * loop.dt
                df = s2
            det.advance(t, loop.dt, loop.f2 + df / 2, loop.f2 - df / 2)
            phi1_seen.append(phi1)
            if record is not None:
                m_err.append(det.m - det.true_m())
    if record is not None:
        record.update(m_err=np.array(m_err), raw=np.array(raw), delta=np.array(deltas))
    return np.array(codes), np.array(phi1_seen)


# --------------------------------------------------------------------------------------------
# The epd bench's cases: the detector alone, Delta driven open loop.
# --------------------------------------------------------------------------------------------
def slips(m_err):
    """Entries of the count error |m - m_true| into 2 or more: each is a half-cycle pair lost."""
    bad = np.abs(m_err) >= 2
    return int(bad[0]) + int(np.sum(bad[1:] & ~bad[:-1]))


def epd_case(loop, case, df, clocks=32):
    """Slips of one epd case at frequency difference df (Hz, signed) with the count unclamped.

    const: df throughout; gated: df while CLK is high only; reversal: |df| up to just past each
    fold (0.01 cycle), then back the other way; dither: Delta swept over +-1 code about the
    63|64 fold (zero) at |df|, while CLK is high. Returns (slips, worst sample error in codes).
    """
    det_loop = dataclasses.replace(loop, m_lo=-10**6, m_hi=10**6)
    state = {"dir": 1.0}

    def const(t, high, delta):
        return df

    def gated(t, high, delta):
        return df if high else 0.0

    def reversal(t, high, delta):
        # up just past the AND fold at 1/2, down just past the NOR fold at 0, and again
        if state["dir"] > 0 and delta > 0.5 + 0.01:
            state["dir"] = -1.0
        elif state["dir"] < 0 and delta < -0.01:
            state["dir"] = 1.0
        return state["dir"] * abs(df)

    def dither(t, high, delta):
        if delta > 1 / 32:
            state["dir"] = -1.0
        elif delta < -1 / 32:
            state["dir"] = 1.0
        return state["dir"] * abs(df) if high else 0.0

    drive = {"const": const, "gated": gated, "reversal": reversal, "dither": dither}[case]
    rec = {}
    simulate(det_loop, None, clocks, df_open=drive, record=rec)
    ideal = 64 + 32 * rec["delta"]
    err = float(np.max(np.abs(rec["raw"] - ideal))) if len(ideal) else 0.0
    return slips(rec["m_err"]), err


def tracks(loop, df, clocks=32):
    """True when const and gated, both signs, give no slip at |df|."""
    return not any(epd_case(loop, case, sign * df, clocks)[0]
                   for case in ("const", "gated") for sign in (1, -1))


def largest_tracked(loop, coarse=1e6, fine=0.25e6, top=40e6, clocks=32):
    """The largest |df| (Hz) up to which every |df| on the grid tracks: 1 MHz steps, then 0.25."""
    good = 0.0
    while good + coarse <= top and tracks(loop, good + coarse, clocks):
        good += coarse
    while good + fine <= top and tracks(loop, good + fine, clocks):
        good += fine
    return good


def lead_rule(loop, df=None):
    """DR-21's rule: (|df| · (update interval + retiming) in cycles, update interval + retiming in s).

    Update interval: the longest gap between the scheme's sampling edges, for evenly spread taps:
    1/(2·k·f) with k taps a ring and f the fast ring (both rings sampled) or the slow one (one ring).
    """
    df = df_max(loop) if df is None else df
    scheme, stages = LEADS[loop.lead]
    if scheme is None:
        return 0.0, 0.0
    rings = {r for r, _ in scheme}
    k = len(scheme) // len(rings)
    f = loop.f2 + df / 2 if len(rings) == 2 else loop.f2 - df / 2
    retime = loop.t_retime if loop.t_retime >= 0 else stages / (30 * f)
    span = 1.0 / (2 * k * f) + retime
    return df * span, span


# --------------------------------------------------------------------------------------------
# The whole circuit's benches, in the model.
# --------------------------------------------------------------------------------------------
def ramp_input(t):
    """The ramp bench's input: -0.9 FS for 32 clocks, then to +0.9 FS over 128 clocks."""
    return -0.9 + 1.8 * min(max((t - 32 * T) / (128 * T), 0.0), 1.0)


def step_input(t):
    """The step bench's input: zero for 32 clocks, then +0.9 FS."""
    return 0.9 if t >= 32 * T else 0.0


def overload_input(t):
    """The overload bench's input: zero for 32 clocks, +1.5 FS for 64, then +0.5 FS."""
    return 0.0 if t < 32 * T else (1.5 if t < 96 * T else 0.5)


def _ideal(codes, x):
    return measure.ideal_codes(np.arange(len(codes)) * T, T, lambda t: measure.FS_V * np.vectorize(x)(t))


def ramp_figures(loop):
    codes, phi1 = simulate(loop, ramp_input, 166)
    ideal = _ideal(codes, ramp_input)
    return {"ramp_err_pctfs": measure.worst_average_error_pctfs(codes[32:160], ideal[32:160]),
            "ramp_cco1_excursion_cycles": float(np.max(np.abs(phi1 - loop.phi1_0)))}


def step_figures(loop):
    codes, phi1 = simulate(loop, step_input, 60)
    ideal = _ideal(codes, step_input)
    settle = measure.settle_clock(codes, ideal, 32, 2.0)
    return {"startup_err_pctfs": abs(measure.average_error_at_pctfs(codes, ideal, 24)),
            "step_err_pctfs": abs(measure.average_error_at_pctfs(codes, ideal, 56)),
            "step_settle_clock": float(settle if settle is not None else len(codes)),
            "step_cco1_excursion_cycles": float(np.max(np.abs(phi1 - loop.phi1_0)))}


def overload_figures(loop, clocks=128):
    """8-cycle average error 24 clocks after the overload ends, and folds while the input is positive."""
    codes, _ = simulate(loop, overload_input, clocks)
    ideal = _ideal(codes, overload_input)
    folds = int(np.sum((codes[33:-1] > 111) & (codes[34:] < 64)))
    return {"overload_err_pctfs": abs(measure.average_error_at_pctfs(codes, ideal, 96 + 24)),
            "overload_folds": float(folds)}


# --------------------------------------------------------------------------------------------
# SNDR: a -3 dBFS, 20 kHz sine over 16,384 clocks, signal against noise and distortion in 125 kHz.
# --------------------------------------------------------------------------------------------
SNDR_CLOCKS = 16384      # record length (clocks) after the loop has settled
SNDR_SETTLE = 64         # clocks run and dropped before the record
SNDR_TONE = 20e3         # Hz
SNDR_DBFS = -3.0         # amplitude, dB of full scale
SNDR_BAND = 125e3        # Hz
SNDR_TONE_BINS = 4       # bins each side of the tone that belong to it (the window's main lobe)
SNDR_DC_BINS = 4         # bins from DC that belong to the offset, not to noise


class SndrError(ValueError):
    pass


def _bh4(n):
    """4-term Blackman-Harris window (sidelobes under -92 dB, main lobe +-4 bins)."""
    k = np.arange(n) * 2 * np.pi / n
    return 0.35875 - 0.48829 * np.cos(k) + 0.14128 * np.cos(2 * k) - 0.01168 * np.cos(3 * k)


def sndr_db(y, fs, tone, band=SNDR_BAND, n_expected=SNDR_CLOCKS):
    """SNDR in dB of the record y (any unit) sampled at fs: the tone's bins (its main lobe) against
    every other bin from above DC to `band`, with a Blackman-Harris window. Fails on a record that
    is not n_expected samples long, not finite, or whose largest in-band tone is not at `tone`."""
    y = np.asarray(y, dtype=float)
    if y.ndim != 1 or len(y) != n_expected:
        raise SndrError(f"record of {y.size} samples, expected {n_expected}")
    if not np.all(np.isfinite(y)):
        raise SndrError("record holds non-finite samples")
    n = len(y)
    spec = np.abs(np.fft.rfft((y - np.mean(y)) * _bh4(n))) ** 2
    df = fs / n
    top = int(np.floor(band / df))
    k_tone = int(round(tone / df))
    if not SNDR_DC_BINS + SNDR_TONE_BINS < k_tone < top - SNDR_TONE_BINS:
        raise SndrError(f"tone {tone:g} Hz is not inside the band with its window's main lobe")
    inband = spec[: top + 1].copy()
    inband[:SNDR_DC_BINS + 1] = 0.0
    k_peak = int(np.argmax(inband))
    if abs(k_peak - k_tone) > 1:
        raise SndrError(f"largest in-band tone at {k_peak * df:.0f} Hz, not at the expected {tone:g} Hz")
    sig = inband[k_tone - SNDR_TONE_BINS: k_tone + SNDR_TONE_BINS + 1].sum()
    noise = inband.sum() - sig
    if not sig > 0:
        raise SndrError("no signal in the tone's bins")
    if not noise > 0:
        return float("inf")
    return float(10 * np.log10(sig / noise))


def sine_input(amp_fs=10 ** (SNDR_DBFS / 20), tone=SNDR_TONE):
    """The SNDR run's input: a sine of amp_fs full scales, starting at t = 0."""
    return lambda t: amp_fs * math.sin(2 * math.pi * tone * t)


def sndr_figures(loop, clocks=SNDR_CLOCKS, settle=SNDR_SETTLE):
    """The loop's SNDR on a -3 dBFS 20 kHz sine: the codes sampled at each clock after `settle`."""
    codes, _ = simulate(loop, sine_input(), settle + clocks)
    y = (codes[settle:] - measure.MID) / measure.FS_CODES
    return {"sndr_db": sndr_db(y, 1 / T, SNDR_TONE, n_expected=clocks)}


def resize(loop, corner, i2b_ua, i_pwm_ua):
    """The loop at `corner` with gm's O2 bound and pwmdac's current changed; gm2 scales with the
    O2 tail (its pair is in weak inversion, gm/Id fixed)."""
    b = CORNERS[corner]
    k2 = b["k2"] * 1e12
    return dataclasses.replace(loop, F2=i2b_ua * 1e-6 * k2, G2=b["gm2"] * 1e-6 * k2 * i2b_ua / b["i2b"],
                               FP=i_pwm_ua * 1e-6 * k2)


def design_table(corner, i2b_list, ipwm_list, **detector):
    """Step, ramp, DR-21's rule and the epd check over gm's O2 bound and pwmdac's current at a corner.

    Each row: (i2b uA, i_pwm uA, |df|max MHz, step error % FS at clock 24, settle clock, ramp
    error % FS, rule cycles, update + retiming ns, every |df| up to 1.25 |df|max tracked without
    a slip in the epd cases const and gated).
    """
    base = loop_at(corner, **detector)
    limit = largest_tracked(base)          # depends on the detector and f2 only
    rows = []
    for i2b in i2b_list:
        for ipwm in ipwm_list:
            loop = resize(base, corner, i2b, ipwm)
            f = step_figures(loop)
            rule, span = lead_rule(loop)
            ok_step = f["step_err_pctfs"] <= 2.0 and f["step_settle_clock"] <= 20
            ramp = ramp_figures(loop)["ramp_err_pctfs"] if ok_step else float("nan")
            clean = limit >= 1.25 * df_max(loop)
            rows.append((i2b, ipwm, df_max(loop) / 1e6, f["step_err_pctfs"], f["step_settle_clock"],
                         ramp, rule, span * 1e9, clean))
    return rows


def recommend(rows, step_margin=1.0):
    """The row of least |df|max that meets the step row with margin (error <= step_margin % FS,
    settled by clock 20), the ramp row (<= 2% FS), DR-21's rule and the epd check."""
    good = [r for r in rows if r[3] <= step_margin and r[4] <= 20 and r[5] <= 2.0
            and r[6] <= 0.4 and r[7] < 31 and r[8]]
    return min(good, key=lambda r: (r[2], r[3])) if good else None


def main():
    parser = argparse.ArgumentParser(description="thinring_dsm loop model: ramp, step, epd cases")
    parser.add_argument("--corner", default="tt", help="block numbers of this corner (CORNERS); 'contract' for the block contracts' numbers")
    parser.add_argument("--lead", default="a0", choices=sorted(LEADS), help="lead scheme")
    parser.add_argument("--epd", action="store_true", help="the epd bench's cases and the largest |df| tracked")
    parser.add_argument("--design", action="store_true", help="step over gm's O2 bound and pwmdac's current")
    parser.add_argument("--intervals", default="", help="30 tap intervals of a cycle, comma-separated")
    parser.add_argument("--sndr", action="store_true", help="SNDR of a -3 dBFS 20 kHz sine over 16,384 clocks in 125 kHz (about a minute)")
    parser.add_argument("--guard-shorts", action="store_true", help="the earlier guard, which shorted the rings' input nodes every period (guard_resets, pwm_guarded)")
    for field in dataclasses.fields(Loop):
        if field.type in ("float", float):
            parser.add_argument(f"--{field.name}", type=float, default=None)
    args = parser.parse_args()
    over = {f.name: getattr(args, f.name) for f in dataclasses.fields(Loop)
            if f.type in ("float", float) and getattr(args, f.name) is not None}
    over["lead"] = args.lead
    if args.guard_shorts:
        over["guard_resets"] = True
        over["pwm_guarded"] = True
    if args.intervals:
        over["intervals"] = tuple(float(v) for v in args.intervals.split(","))
    try:
        loop = Loop(**over) if args.corner == "contract" else loop_at(args.corner, **over)
    except (KeyError, ValueError) as error:
        sys.exit(f"thinring_model: {error}")
    print(f"# corner {args.corner}, lead {args.lead}: |df|max {df_max(loop) / 1e6:.2f} MHz, f2 {loop.f2 / 1e6:.2f} MHz")
    rule, span = lead_rule(loop)
    print(measure.format_figure("lead_rule_cycles", rule) + f"   (DR-21: <= 0.4; update + retiming {span * 1e9:.1f} ns, < 31 ns)")
    if args.epd:
        d = df_max(loop)
        for case, signs in (("const", (1, -1)), ("gated", (1, -1)), ("reversal", (1,)), ("dither", (1,))):
            for sign in signs:
                amp = 1e6 if case == "dither" else 1.25 * d
                n, err = epd_case(loop, case, sign * amp)
                print(f"epd {case:8s} df {sign * amp / 1e6:+7.2f} MHz: slips {n}, worst sample error {err:.1f} codes")
        print(measure.format_figure("largest_tracked_mhz", largest_tracked(loop) / 1e6))
    if args.design:
        print("# i2b_uA i_pwm_uA dfmax_MHz step_err_%FS settle_clock ramp_err_%FS rule_cycles update+retime_ns epd_clean")
        detector = {k: v for k, v in over.items() if k in ("lead", "t_retime", "t_holdoff", "t_win", "t_s", "t_d")}
        rows = design_table(args.corner, (5, 6, 7, 8, 9, 10, 12, 14, 16), (1.0, 1.5, 2.0, 2.5, 3.0, 3.5, 4.0, 4.5, 5.0), **detector)
        for row in rows:
            print("%6.1f %8.1f %9.2f %12.2f %12.0f %12.2f %11.2f %15.1f %9s" % row)
        best = recommend(rows)
        print("# recommended: " + ("none on this grid" if best is None else
              f"O2 bound {best[0]:.1f} uA, pwmdac {best[1]:.1f} uA (|df|max {best[2]:.2f} MHz, step "
              f"{best[3]:.2f}% FS, settled at clock {best[4]:.0f}, ramp {best[5]:.2f}% FS)"))
        return
    if args.sndr:
        for name, value in sndr_figures(loop).items():
            print(measure.format_figure(name, value) + "   (model, no noise, no mismatch)")
        return
    for name, value in {**ramp_figures(loop), **step_figures(loop)}.items():
        print(measure.format_figure(name, value))


if __name__ == "__main__":
    main()
