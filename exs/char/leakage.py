"""Leakage per input state: a DC operating point per state (run at the end of the sizing session, with
abstol=1e-16 and gmin=1e-15: the currents are pA, ngspice's default gmin of 1e-12 S adds about as much
across each junction, and 1e-16 S lost convergence in some states); power is the sum over all sources of V x I
delivered (VPWR, VPB and inputs held high), in nW. cell_leakage_power is the mean over states, as hd."""
import re

from exs import tools


def parse(log: str, n_states: int, inputs: tuple[str, ...], vdd: float, states) -> list[float]:
    """nW per state from the 'LEAK k' blocks of an ngspice log."""
    out = []
    blocks = re.split(r"^LEAK (\d+)\s*$", log, flags=re.M)
    found = {int(blocks[i]): blocks[i + 1] for i in range(1, len(blocks) - 1, 2)}
    for k in range(n_states):
        if k not in found:
            raise tools.ToolError(f"leakage state {k} missing from the ngspice log")
        cur = {m.group(1).lower(): float(m.group(2))
               for m in re.finditer(r"^\s*i\(([\w]+)\)\s*=\s*([-+\d.eE]+)", found[k], re.M)}
        try:
            p = -vdd * (cur["vpwr"] + cur["vpb"])
            p += sum(-b * vdd * cur[f"vin_{pin}".lower()] for pin, b in zip(inputs, states[k]))
        except KeyError as e:
            raise tools.ToolError(f"leakage state {k}: no current {e} in the ngspice log") from None
        out.append(p * 1e9)
    return out
