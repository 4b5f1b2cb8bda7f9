"""Input pin capacitance: the charge the input source delivers while its ramp runs, over VDD (the
kit's values are matched this way within a few %; integrating past the ramp would add the charge
the input keeps drawing while the cell's internal nodes settle)."""
import numpy as np


def capacitance_pf(w, pin: str, t0: float, ramp: float, rise: bool, vdd: float) -> float:
    """w: exs.char.bench.Waves; the ramp of `pin` runs from t0 to t0 + ramp (ps)."""
    sel = (w.t >= t0) & (w.t <= t0 + ramp)
    t = np.concatenate(([t0], w.t[sel], [t0 + ramp]))
    i = np.interp(t, w.t, w.i_in[pin])
    q = -np.trapezoid(i, t) * 1e-12            # C; the source delivers (negative i) on a rising input
    return float((q if rise else -q) / vdd * 1e12)
