"""Input discipline of the dynamic cells: which input sequences a prefix tree can give them.

A dot operator's inputs are group signals of a Kogge-Stone tree: (G, P) pairs of adjacent spans, where
G and P of one span are never both 1 (a bit that generates does not propagate: p = a ^ b). Pin roles:
  CLK          the domino clock (low: precharge, high: evaluate)
  GPRE, PPRE   the odd/even precharge inputs: the group (G, P) of tree level m-2, span [i, x]
  GI, PI       evaluation inputs, the upper span [i, k] (level m-1)
  GJ, PJ       evaluation inputs, the lower span [k-1, j] (level m-1)
With precharge inputs, (GI, PI) is the dot of (GPRE, PPRE) with a middle span, as in the tree.

Every sequence starts from all inputs low (everything precharged), raises inputs one at a time to an
evaluation vector, then lowers them one at a time back to all-low, in the order the tree produces:
  domino   data settle while CLK is low (or rise while it is high); CLK falls before data fall
  d3l      inputs rise and fall in every rotation
  oee      precharge inputs rise first and fall first (the even node's extra nmos cuts the pull-down)
  oeo      precharge inputs rise first and fall last (rising and falling together is the overlap test's)
A static cell gets exs.sim.vectors (every transition under every side state).
"""
import itertools

FORMS = ("static", "domino", "d3l", "oeo", "oee")
CLOCK = "CLK"
PRECHARGE = ("GPRE", "PPRE")
EVALUATE = ("GI", "PI", "GJ", "PJ")
SPANS = ((0, 0), (1, 0), (0, 1))   # legal (G, P) of one span


class FormError(ValueError):
    """A cell's pins do not fit its dynamic form."""


def check_pins(form: str, inputs: tuple[str, ...]) -> None:
    if form not in FORMS:
        raise FormError(f"form {form!r} is not one of {FORMS}")
    if form == "static":
        return
    allowed = set(EVALUATE) | ({CLOCK} if form == "domino" else set()) | (set(PRECHARGE) if form in ("oeo", "oee") else set())
    need = {"GI"} | ({CLOCK} if form == "domino" else set()) | (set(PRECHARGE) if form in ("oeo", "oee") else set())
    bad, missing = set(inputs) - allowed, need - set(inputs)
    if bad or missing:
        raise FormError(f"{form} cell inputs {list(inputs)}: not allowed {sorted(bad)}, missing {sorted(missing)}")


def evaluations(form: str, inputs: tuple[str, ...]) -> list[dict[str, int]]:
    """Every distinct evaluation vector a tree can give (data inputs only, CLK excluded)."""
    check_pins(form, inputs)
    out = []
    for hi, mid, lo in itertools.product(SPANS, SPANS, SPANS):
        v = {"GJ": lo[0], "PJ": lo[1]}
        if form in ("oeo", "oee"):
            v |= {"GPRE": hi[0], "PPRE": hi[1], "GI": hi[0] | (hi[1] & mid[0]), "PI": hi[1] & mid[1]}
        else:
            v |= {"GI": hi[0], "PI": hi[1]}
        v = {p: v[p] for p in inputs if p != CLOCK}
        if v not in out:
            out.append(v)
    return out


def _rot(names: list[str], r: int) -> list[str]:
    return names[r % len(names):] + names[:r % len(names)] if names else []


def sequence(form: str, inputs: tuple[str, ...]) -> list[tuple[int, ...]]:
    """Single-input steps from all-low through every evaluation vector and back (see the module doc)."""
    steps = [dict.fromkeys(inputs, 0)]

    def flip(names, bit):
        for n in names:
            steps.append(steps[-1] | {n: bit})

    for r, v in enumerate(evaluations(form, inputs)):
        ones = [p for p in inputs if v.get(p)]
        pre = [p for p in ones if p in PRECHARGE]
        ev = [p for p in ones if p not in PRECHARGE]
        if form == "domino":
            if r % 2:
                flip([CLOCK], 1); flip(_rot(ev, r), 1)
            else:
                flip(_rot(ev, r), 1); flip([CLOCK], 1)
            flip([CLOCK], 0); flip(_rot(ev, r + 1), 0)
        elif form == "d3l":
            flip(_rot(ev, r), 1); flip(_rot(ev, r + 1), 0)
        else:
            flip(_rot(pre, r), 1); flip(_rot(ev, r), 1)
            if form == "oee":
                flip(_rot(pre, r + 1), 0); flip(_rot(ev, r + 1), 0)
            else:
                flip(_rot(ev, r + 1), 0); flip(_rot(pre, r + 1), 0)
    return [tuple(s[p] for p in inputs) for s in steps]
