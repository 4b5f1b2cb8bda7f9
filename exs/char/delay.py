"""Delay and transition of one output edge: 50 % input to 50 % output, and 20-80 % of the output
(hd's thresholds, checked in hdconv). The input ramp is linear, so its 50 % time is exact. Output
crossing times are interpolated with a cubic through the four simulator points around the crossing
(inverse interpolation, t as a function of v), so a coarse max step does not bias them."""
import numpy as np

from exs import tools

SETTLED = 0.02           # at the end of its window an output must be within this fraction of VDD of its rail


def crossings(t: np.ndarray, v: np.ndarray, level: float, rising: bool) -> np.ndarray:
    """Times where v crosses level in the given direction."""
    a, b = v[:-1] - level, v[1:] - level
    idx = np.nonzero((a < 0) & (b >= 0) if rising else (a > 0) & (b <= 0))[0]
    out = []
    for i in idx:
        lin = t[i] + (t[i + 1] - t[i]) * a[i] / (a[i] - b[i])
        lo, hi = i - 1, i + 3
        if lo >= 0 and hi <= len(t):
            vs, ts = v[lo:hi], t[lo:hi]
            d = np.diff(vs)
            if np.all(d > 0) if rising else np.all(d < 0):
                x = 0.0
                for j in range(4):      # Lagrange in v
                    w = 1.0
                    for m in range(4):
                        if m != j:
                            w *= (level - vs[m]) / (vs[j] - vs[m])
                    x += w * ts[j]
                if t[i] <= x <= t[i + 1]:
                    lin = x
        out.append(lin)
    return np.array(out)


def measure(w, t_in50: float, out: str, rise: bool, vdd: float, where: str) -> tuple[float, float]:
    """(delay ps, transition ps) of output `out` rising/falling in window w (exs.char.bench.Waves)."""
    v, t = w.v[out], w.t
    final = vdd if rise else 0.0
    if abs(v[-1] - final) > SETTLED * vdd:
        raise tools.ToolError(f"{where}: {out} at {v[-1]:.3f} V has not settled to {final} V by the end "
                              f"of its window: the settle time is too short")
    t50 = crossings(t, v, vdd / 2, rise)
    if len(t50) == 0:
        raise tools.ToolError(f"{where}: {out} never crosses 50 %")
    t50 = t50[-1]                     # the settling crossing: a glitch before it counts into the delay
    lo, hi = (0.2, 0.8) if rise else (0.8, 0.2)
    before = crossings(t, v, lo * vdd, rise)
    after = crossings(t, v, hi * vdd, rise)
    before, after = before[before <= t50], after[after >= t50]
    if not len(before) or not len(after):
        raise tools.ToolError(f"{where}: {out} lacks a 20/80 % crossing")
    return float(t50 - t_in50), float(after[0] - before[-1])


def held(w, levels: dict[str, int], vdd: float, where: str) -> None:
    """Outputs that must not switch (a quiet edge) are at their rails at the end of window w."""
    for o, b in levels.items():
        if abs(w.v[o][-1] - b * vdd) > SETTLED * vdd:
            raise tools.ToolError(f"{where}: {o} at {w.v[o][-1]:.3f} V, expected {b * vdd} V after a quiet edge")
