"""Leakage per input state: a DC operating point per state (run at the end of the sizing session, with
abstol=1e-16 and gmin=1e-15: the currents are pA, ngspice's default gmin of 1e-12 S adds about as much
across each junction, and 1e-16 S lost convergence in some states); power is the sum over all sources of V x I
delivered (VPWR, VPB and inputs held high), in nW. cell_leakage_power is the mean over states, as hd.
Each operating point's outputs must sit at the model's levels (a dynamic node held by its keeper has a
second operating point; one found there would be the leakage of another state, see exs.char.run)."""
import re

from exs import sim, tools


def _blocks(log: str, n_states: int) -> dict[int, str]:
    blocks = re.split(r"^LEAK (\d+)\s*$", log, flags=re.M)
    found = {int(blocks[i]): blocks[i + 1] for i in range(1, len(blocks) - 1, 2)}
    for k in range(n_states):
        if k not in found:
            raise tools.ToolError(f"leakage state {k} missing from the ngspice log")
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
