"""Internal energy of an edge, hd's way (switching_power_split_model true): energy drawn from VPWR over
the edge's window minus 1/2 C V^2 of every output load that switches (rise and fall alike, which is
why fall_power goes negative). When one input edge switches k outputs, each output's table gets 1/k
of that energy, so the tables of all switching outputs add up to the measured energy once."""
import numpy as np


def energy_pj(w, vdd: float) -> float:
    """Energy (pJ) VPWR delivers over window w (exs.char.bench.Waves)."""
    return float(-np.trapezoid(w.i_vpwr, w.t) * 1e-12 * vdd * 1e12)


def internal_pj(e_vpwr_pj: float, loads_pf: dict[str, float], switching: list[str], vdd: float) -> float:
    """Internal energy per switching output (pJ)."""
    e = e_vpwr_pj - sum(0.5 * loads_pf[o] * vdd * vdd for o in switching)
    return e / len(switching)
