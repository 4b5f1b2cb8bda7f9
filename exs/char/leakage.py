"""Leakage per input state: a DC operating point per state (run at the end of the sizing session); power is
the sum over all sources of V x I delivered (VPWR, VPB and inputs held high), in nW. cell_leakage_power is
the mean over states, as hd. Each operating point's outputs must sit at the model's levels (a dynamic node
held by its keeper has a second operating point; one found there would be the leakage of another state, see
exs.char.run).

The currents are pA: abstol=1e-16, and gmin (ngspice's default 1e-12 S adds about as much across each
junction) from the ladder GMINS, the smallest at which the operating point converges (dotg_oee_1 at ff
-40 C with PI high finds none at 1e-15 S: 1e-14 S reads 0.0100 nW there, where exs.resim's session converges
at 1e-15 S to 0.0095; the supplies' share alone is about 0.011 at 1e-13 S and 0.027 at 1e-12 S). A point
ngspice fails to find is not replaced by its transient fallback (optran, switched off): that fallback had
landed -98.6 nW for that state, a transient's last point, not a DC one."""
import re

from exs import sim, tools

OPTIONS = "abstol=1e-16"
GMINS = (1e-15, 1e-14, 1e-13)
NO_OPTRAN = "optran 1 1 1 0 0 0"       # first iteration, gmin and source stepping; no transient fallback


def setup_lines() -> list[str]:
    """The control lines before the operating points."""
    return [f"option {OPTIONS}", NO_OPTRAN]


def op_lines(k: int, columns: list[str]) -> list[str]:
    """State k's operating point at each gmin of the ladder, each printed under 'LEAK k gmin' (a point
    that does not converge prints nothing)."""
    out = []
    for g in GMINS:
        out += [f"option gmin={g:g}", "op", f"echo LEAK {k} {g:g}", "print " + " ".join(columns), "destroy all"]
    return out


def _blocks(log: str, n_states: int) -> dict[int, str]:
    """Per state, the printout of the first gmin of the ladder whose operating point converged."""
    blocks = re.split(r"^LEAK (\d+) \S+\s*$", log, flags=re.M)
    found: dict[int, str] = {}
    for i in range(1, len(blocks) - 1, 2):
        if re.search(r"^\s*i\(vpwr\)\s*=", blocks[i + 1], re.M | re.I):
            found.setdefault(int(blocks[i]), blocks[i + 1])
    for k in range(n_states):
        if k not in found:
            raise tools.ToolError(f"leakage state {k}: no DC operating point at gmin {', '.join(map(str, GMINS))} S "
                                  f"in the ngspice log")
    return found


def check_levels(log: str, expected: list[dict[str, int]], vdd: float, where: str) -> None:
    """Every state's outputs within exs.sim.LEVEL_TOL of the model's rails."""
    found = _blocks(log, len(expected))
    for k, exp in enumerate(expected):
        for o, b in exp.items():
            m = re.search(rf"^\s*v\({re.escape(o)}\)\s*=\s*([-+\d.eE]+)", found[k], re.M | re.I)
            if not m:
                raise tools.ToolError(f"{where}: leakage state {k}: no v({o}) in the ngspice log")
            if abs(float(m.group(1)) - b * vdd) > sim.LEVEL_TOL * vdd:
                raise tools.ToolError(f"{where}: leakage state {k}: {o} at {float(m.group(1)):.3f} V, the model says {b}")


def parse(log: str, n_states: int, inputs: tuple[str, ...], vdd: float, states) -> list[float]:
    """nW per state from the 'LEAK k' blocks of an ngspice log."""
    out = []
    found = _blocks(log, n_states)
    for k in range(n_states):
        cur = {m.group(1).lower(): float(m.group(2))
               for m in re.finditer(r"^\s*i\(([\w]+)\)\s*=\s*([-+\d.eE]+)", found[k], re.M)}
        try:
            p = -vdd * (cur["vpwr"] + cur["vpb"])
            p += sum(-b * vdd * cur[f"vin_{pin}".lower()] for pin, b in zip(inputs, states[k]))
        except KeyError as e:
            raise tools.ToolError(f"leakage state {k}: no current {e} in the ngspice log") from None
        out.append(p * 1e9)
    return out
