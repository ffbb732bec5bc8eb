"""In-band input-referred noise of the chopped front end, an estimate from .noise.

The noise bench holds the choppers in one phase and writes the input-referred density S(f) (V/rtHz)
of chop_in + cnet + gm at each of gm's two outputs: O1 (noise_o1.txt, the differential current into
cco1, the second-order path) and O2 (noise_o2.txt, into cco2, the feed-forward path). In the band the
second-order path carries the loop's gain and above about 0.8 MHz the feed-forward path does. Both
paths drive cco2's phase: the O1 path through cco1's phase and the PWM, A1(f) = 4·FP·K1·g1/(j2πf), the
O2 path directly, A2 = K2·g2 (Hz of cco2 per volt at the input; g the paths' transconductances from
the bench, K1, K2 the rings' gains and FP the PWM's reach from the block contracts). Referred to the
input, the O2 path's noise is divided by |A1/A2| = 4·FP·K1·g1/(2πf·K2·g2), which is smallest at the
band's top, so the row takes vn^2 = vn_o1^2 + (vn_o2·|A2/A1| at 125 kHz)^2, an upper bound of the
uncorrelated sum; each path's own figure is printed too. In the circuit the output current is multiplied by the chopper c(t) (+-1,
edges on every 4th falling CLK edge, f_CH = f_CLK/8) and by the guard window w(t) (1 while CLK is
high, 0 while low; the guard shorts the outputs while CLK is low). The in-band power is then

    v^2 = sum_n |P_n|^2 * int_{f_lo}^{f_hi} S^2(|n f_CH + f|) df / |W_0|^2

with P_n the Fourier coefficients of c(t) w(t) over one chop period and W_0 the mean of w (the signal
itself is integrated only while w = 1). With w = 1 this is the plan's 4/(pi^2 k^2) per sideband
(DR-12): a white density comes back unchanged; with the 50% guard it comes back sqrt(2) higher.

The guard steers gm's signal currents off the rings but leaves their input nodes alone, so what
still drives them while the guard is shut (the sources that keep cco1's DC current) reaches the rings
then with no signal beside it. The bench writes those output densities with the guard shut
(guard_o1.txt, guard_o2.txt beside noise_o1.txt, noise_o2.txt); they are folded with c(t)(1 - w(t))
and added in power:

    v^2 = [sum_n |P_n|^2 int S_open + sum_n |Q_n|^2 int S_shut] / |W_0|^2,   Q_n of c(t) (1 - w(t))

(exact for white noise, whose two phases are independent; for coloured noise an estimate). With both
densities white and equal the figure is that of no guard times 1/W_0: sqrt(2) above the open-phase
figure alone.
"""
import cmath
import math
import os
import sys

F_CLK = 16e6          # design.md: 16 MHz clock
CLK_PER_HALF_CHOP = 4  # CH changes on every 4th falling edge: f_CH = f_CLK/8
F_LO, F_HI = 1e3, 125e3


class NoiseDataError(RuntimeError):
    pass


def read_noise(path):
    """Reads wrdata output: 'frequency density' (input-referred only) or 'frequency input-referred
    frequency output' (ngspice's layout for two vectors). Returns (freq, in_density, out_density or None).
    Fails clearly on a missing or garbled file."""
    if not os.path.isfile(path):
        raise NoiseDataError(f"noise density file missing: {path}")
    freq, dens, outd = [], [], []
    ncol = None
    with open(path) as fh:
        for k, line in enumerate(fh, 1):
            parts = line.split()
            if not parts:
                continue
            if len(parts) not in (2, 4) or (ncol is not None and len(parts) != ncol):
                raise NoiseDataError(f"{path}:{k}: expected 'frequency density' or 'frequency in frequency out', "
                                     f"got {line.strip()!r}")
            ncol = len(parts)
            try:
                vals = [float(x) for x in parts]
            except ValueError:
                raise NoiseDataError(f"{path}:{k}: not numbers: {line.strip()!r}")
            f, d = vals[0], vals[1]
            if not all(math.isfinite(v) for v in vals) or f <= 0 or d < 0 or (ncol == 4 and (vals[2] != f or vals[3] < 0)):
                raise NoiseDataError(f"{path}:{k}: bad value: {line.strip()!r}")
            if freq and f <= freq[-1]:
                raise NoiseDataError(f"{path}:{k}: frequencies not increasing")
            freq.append(f)
            dens.append(d)
            if ncol == 4:
                outd.append(vals[3])
    if len(freq) < 2:
        raise NoiseDataError(f"{path}: fewer than two points")
    if ncol == 4 and any(d == 0 for d in dens):
        raise NoiseDataError(f"{path}: zero input-referred density next to an output density (no gain)")
    return freq, dens, (outd if ncol == 4 else None)


def read_gain(path):
    """Reads the complex gain of a path (wrdata of its real and imaginary parts: f re f im)."""
    freq, re, _ = None, None, None
    if not os.path.isfile(path):
        raise NoiseDataError(f"gain file missing: {path}")
    freq, gain = [], []
    with open(path) as fh:
        for k, line in enumerate(fh, 1):
            parts = line.split()
            if not parts:
                continue
            try:
                vals = [float(x) for x in parts]
            except ValueError:
                raise NoiseDataError(f"{path}:{k}: not numbers: {line.strip()!r}")
            if len(vals) != 4 or vals[2] != vals[0] or not all(math.isfinite(v) for v in vals) or vals[0] <= 0:
                raise NoiseDataError(f"{path}:{k}: expected 'f re f im', got {line.strip()!r}")
            if freq and vals[0] <= freq[-1]:
                raise NoiseDataError(f"{path}:{k}: frequencies not increasing")
            freq.append(vals[0])
            gain.append(complex(vals[1], vals[3]))
    if len(freq) < 2:
        raise NoiseDataError(f"{path}: fewer than two points")
    return freq, gain


def read_density(path):
    """The input-referred density alone: (freq, density)."""
    freq, dens, _ = read_noise(path)
    return freq, dens


def chop_segments(guard=True, shut=False):
    """c(t)*w(t) over one chop period as (t_start, t_end, value), time in units of T_CLK.
    t = 0 is the falling CLK edge at which c turns +1; CLK is low for the first half period.
    shut=True gives c(t)*(1 - w(t)) instead: the chopper while the guard is shut."""
    segs = []
    for k in range(2 * CLK_PER_HALF_CHOP):
        c = 1.0 if k < CLK_PER_HALF_CHOP else -1.0
        if shut:
            segs.append((k, k + 0.5, c if guard else 0.0))   # CLK low: the guard is shut
            segs.append((k + 0.5, k + 1.0, 0.0))
        else:
            segs.append((k, k + 0.5, 0.0 if guard else c))   # CLK low: the guard keeps gm off the rings
            segs.append((k + 0.5, k + 1.0, c))               # CLK high
    return segs


def fourier(segs, n, period):
    """P_n = (1/T) int_0^T x(t) exp(-j 2 pi n t / T) dt for a piecewise-constant x."""
    if n == 0:
        return sum(v * (b - a) for a, b, v in segs) / period
    w = 2 * math.pi * n / period
    acc = 0j
    for a, b, v in segs:
        if v:
            acc += v * (cmath.exp(-1j * w * a) - cmath.exp(-1j * w * b)) / (1j * w)
    return acc / period


def _integrate_psd(freq, psd, a, b):
    """int_a^b of the piecewise-linear PSD; outside the data the end values hold."""
    if b <= a:
        return 0.0

    def at(x):
        return _interp(freq, psd, x)

    xs = [a] + [f for f in freq if a < f < b] + [b]
    return sum(0.5 * (at(x0) + at(x1)) * (x1 - x0) for x0, x1 in zip(xs, xs[1:]))


def _interp(freq, vals, x):
    if x <= freq[0]:
        return vals[0]
    if x >= freq[-1]:
        return vals[-1]
    lo, hi = 0, len(freq) - 1
    while hi - lo > 1:
        mid = (lo + hi) // 2
        if freq[mid] <= x:
            lo = mid
        else:
            hi = mid
    t = (x - freq[lo]) / (freq[hi] - freq[lo])
    return vals[lo] + t * (vals[hi] - vals[lo])


def nmax_sig(freq, f_ch):
    """harmonics of f_CH inside the data"""
    return int(freq[-1] // f_ch)


def _fold(freq, psd, segs, period, f_ch, f_lo, f_hi):
    """sum_n |X_n|^2 int psd over the band's images; beyond the data the last density holds."""
    nmax = int((freq[-1] - f_hi) // f_ch)
    total, used, base = 0.0, 0.0, 0.0
    for n in range(-nmax, nmax + 1):
        p2 = abs(fourier(segs, n, period)) ** 2
        if p2 < 1e-15:
            continue
        if n >= 0:
            a, b = n * f_ch + f_lo, n * f_ch + f_hi
        else:
            a, b = -n * f_ch - f_hi, -n * f_ch - f_lo
        part = p2 * _integrate_psd(freq, psd, a, b)
        total += part
        used += p2
        if n == 0:
            base = part
    # Parseval: sum of all |X_n|^2 = mean of x^2; the sidebands beyond the data take the last density
    mean_sq = sum(v * v * (b - a) for a, b, v in segs) / period
    total += max(mean_sq - used, 0.0) * psd[-1] * (f_hi - f_lo)
    return total, base


def inband_noise(freq, dens, guard=True, f_lo=F_LO, f_hi=F_HI, f_clk=F_CLK, need_fmax=40e6, out=None, gain=None,
                 shut=None, shut_gain=None):
    """Returns (v_rms, baseband-only v_rms) in volts.

    With only the input-referred density the path's gain is taken as flat. With the output density
    too (out), the gain |G(f)| = out/in is known: the output noise is folded by the demodulator and
    divided by the signal's gain through the chopper pair, G_eff = sum_n Re(C_n conj(P_n)) |G(|n| f_CH)|
    (C_n: coefficients of c(t), P_n: of c(t) w(t)), so output noise where the path's gain has rolled
    off is not inflated by dividing it by that small gain (the signal is carried at the odd harmonics
    of f_CH, not at the noise's own frequency). With gain = (freq, complex gain) the phase is included:
    G_eff = sum_n C_n conj(P_n) G(n f_CH), G(-f) = conj(G(f)). A flat gain gives the same figure as
    without out.

    shut: the output density with the guard shut, on the same frequencies, folded with c(t)(1 - w(t))
    and added in power. With out it is in out's unit; without out it is divided by shut_gain (the
    path's flat gain, output per input) to sit beside the input-referred density."""
    if freq[-1] < need_fmax:
        raise NoiseDataError(f"density reaches only {freq[-1]:.3g} Hz; folding needs at least {need_fmax:.3g} Hz")
    if freq[0] > f_lo:
        raise NoiseDataError(f"density starts at {freq[0]:.3g} Hz, above the band's {f_lo:.3g} Hz")
    period = 2 * CLK_PER_HALF_CHOP            # in T_CLK
    f_ch = f_clk / period
    segs = chop_segments(guard)
    w0 = 0.5 if guard else 1.0                # mean of w: CLK high for half of every period
    if out is not None:
        csegs = chop_segments(False)
        mgain = [o / d for o, d in zip(out, dens)]
        cgain = gain
        geff = 0.0
        for n in range(-nmax_sig(freq, f_ch), nmax_sig(freq, f_ch) + 1):
            if n == 0:
                continue
            cp = fourier(csegs, n, period) * fourier(segs, n, period).conjugate()
            if cgain is None:
                geff += cp.real * _interp(freq, mgain, abs(n) * f_ch)
            else:
                gf, gv = cgain
                g = complex(_interp(gf, [v.real for v in gv], abs(n) * f_ch), _interp(gf, [v.imag for v in gv], abs(n) * f_ch))
                geff += (cp * (g if n > 0 else g.conjugate())).real
        if not geff > 0:
            raise NoiseDataError("the path's signal gain through the chopper pair is not positive")
        w0 = geff
        dens = out
    psd = [d * d for d in dens]
    total, base = _fold(freq, psd, segs, period, f_ch, f_lo, f_hi)
    if shut is not None:
        if not guard:
            raise NoiseDataError("a density with the guard shut needs the guard's timing")
        if len(shut) != len(freq):
            raise NoiseDataError(f"the guard-shut density has {len(shut)} points, the open one {len(freq)}")
        scale = 1.0
        if out is None:
            if not (isinstance(shut_gain, float) and math.isfinite(shut_gain) and shut_gain > 0):
                raise NoiseDataError(f"the guard-shut density needs the path's gain, got {shut_gain!r}")
            scale = 1.0 / shut_gain
        spsd = [(d * scale) ** 2 for d in shut]
        total += _fold(freq, spsd, chop_segments(guard, shut=True), period, f_ch, f_lo, f_hi)[0]
    return math.sqrt(total) / w0, math.sqrt(base) / w0


K1_HZ_PER_A = 0.62e12   # cco1: 0.62 MHz per uA of I(O1P) - I(O1N) (block contracts, measured at tt)
K2_HZ_PER_A = 0.99e12   # cco2: 0.99 MHz per uA of I(O2P) - I(O2N) (cco bench, tt)
FP_HZ = 4.95e6          # pwmdac with cco2: the PWM's reach at the ends of cco1's XOR range (5 uA)


def o2_weight(g1, g2, f=F_HI, k1=K1_HZ_PER_A, k2=K2_HZ_PER_A, fp=FP_HZ):
    """|A2/A1| at f: how much of the O2 path's input-referred noise reaches the output in the band."""
    for v in (g1, g2, f, k1, k2, fp):
        if not (isinstance(v, float) and math.isfinite(v) and v > 0):
            raise NoiseDataError(f"not a positive gain or frequency: {v!r}")
    return k2 * g2 * 2 * math.pi * f / (4 * fp * k1 * g1)


def combined(vn_o1, vn_o2, weight):
    """The noise row: the O1 path's figure with the O2 path's, weighted, added in power."""
    for v in (vn_o1, vn_o2, weight):
        if not (isinstance(v, float) and math.isfinite(v) and v >= 0):
            raise NoiseDataError(f"not a noise figure or weight: {v!r}")
    return math.sqrt(vn_o1 ** 2 + (weight * vn_o2) ** 2)


def gain_near(freq, gain, f=100e3):
    """|gain| at the grid point nearest f."""
    k = min(range(len(freq)), key=lambda i: abs(freq[i] - f))
    return abs(gain[k])


def main(argv):
    if len(argv) == 3:
        p1, p2 = argv[1], argv[2]
    elif len(argv) == 1:
        d = os.environ.get("SIGNOFF_DIR", ".")
        p1, p2 = os.path.join(d, "noise_o1.txt"), os.path.join(d, "noise_o2.txt")
    else:
        print("usage: noise_post.py [noise_o1.txt noise_o2.txt] (guard_o1.txt, guard_o2.txt and gain_o1.txt, gain_o2.txt beside them)", file=sys.stderr)
        return 2
    try:
        vns, gains = [], []
        for pth in (p1, p2):
            f, d, o = read_noise(pth)
            gpath = os.path.join(os.path.dirname(pth), os.path.basename(pth).replace("noise_", "gain_"))
            g = read_gain(gpath)
            spath = os.path.join(os.path.dirname(pth), os.path.basename(pth).replace("noise_", "guard_"))
            fs, ds = read_density(spath)
            if fs != f:
                raise NoiseDataError(f"{spath}: not on the frequencies of {pth}")
            vns.append(inband_noise(f, d, guard=True, out=o, gain=g if o is not None else None,
                                    shut=ds, shut_gain=gain_near(*g))[0])
            gains.append(gain_near(*g))
        vn1, vn2 = vns
        weight = o2_weight(*gains)
        vn = combined(vn1, vn2, weight)
    except NoiseDataError as e:
        print(f"noise_post: error: {e}", file=sys.stderr)
        return 1
    print(f"vn_o1_uvrms = {vn1 * 1e6:.3f}")
    print(f"vn_o2_uvrms = {vn2 * 1e6:.3f}")
    print(f"vn_uvrms = {vn * 1e6:.3f}")
    print(f"o2_weight = {weight:.4g}")
    print(f"note: vn_uvrms is vn_o1_uvrms (second-order path into cco1, which carries the loop's gain in the band) "
          f"with vn_o2_uvrms (feed-forward path into cco2) times o2_weight, the two paths' gain ratio at 125 kHz, "
          f"added in power. Each is an estimate "
          "from .noise with the choppers held in one phase: the output noise folded with the chopper (f_CH = 2 MHz) "
          "and guard (50%) timing over 1 to 125 kHz, with what reaches each output while the guard is shut, "
          "divided by the path's signal gain (with its phase) through the chopper pair")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
