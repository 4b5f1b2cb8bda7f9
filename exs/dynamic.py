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


def in_order(form: str, names: list[str], rising: bool) -> bool:
    """The order rules above for one cycle's rises or falls: precharge inputs rise first (oeo, oee) and
    fall first (oee) or last (oeo); the domino CLK falls first; all else in any order."""
    pre = [n in PRECHARGE for n in names]
    if form == "domino" and not rising:
        return CLOCK not in names or names[0] == CLOCK
    if form == "oee" or (form == "oeo" and rising):
        return pre == sorted(pre, reverse=True)
    if form == "oeo":
        return pre == sorted(pre)
    return True


def _steps(inputs: tuple[str, ...], up: list[str], down: list[str]) -> list[tuple[int, ...]]:
    state, out = dict.fromkeys(inputs, 0), []
    for p, b in [(p, 1) for p in up] + [(p, 0) for p in down]:
        state[p] = b
        out.append(tuple(state[q] for q in inputs))
    return out


def _orders(form: str, ones: list[str], rising: bool) -> list[list[str]]:
    return [list(o) for o in itertools.permutations(ones) if in_order(form, list(o), rising)]


def cycles(form: str, inputs: tuple[str, ...]) -> list[list[tuple[int, ...]]]:
    """Every cycle the tree can give: from all-low, the ones of an evaluation vector (with CLK for
    domino) rise one at a time, then fall one at a time, in every order the form allows."""
    out = []
    for v in evaluations(form, inputs):
        ones = [p for p in inputs if v.get(p, p == CLOCK)]
        out += [_steps(inputs, up, down) for up in _orders(form, ones, True) for down in _orders(form, ones, False)]
    return [c for c in out if c]


def split(steps: list[tuple[int, ...]]) -> list[list[tuple[int, ...]]]:
    """A sequence after its first (all-low) step, split after each return to all-low."""
    out, cur = [], []
    for s in steps[1:]:
        cur.append(s)
        if not any(s):
            out.append(cur)
            cur = []
    if cur:
        raise FormError(f"a dynamic sequence does not end all-low: {cur[-1]}")
    return out


def sequence(form: str, inputs: tuple[str, ...]) -> list[tuple[int, ...]]:
    """The proof's walk: from all-low, per evaluation vector one cycle for each of its inputs rising last
    (the one that switches the output), and for domino also CLK rising last; falls in a rotating
    allowed order. A subset of cycles(), short enough for every corner of the proof."""
    steps = [tuple(0 for _ in inputs)]
    r = 0
    for v in evaluations(form, inputs):
        ones = [p for p in inputs if v.get(p, p == CLOCK)]
        if not ones:
            continue
        ups = _orders(form, ones, True)
        downs = _orders(form, ones, False)
        last = {}
        for up in ups:
            last.setdefault(up[-1], up)
        for up in last.values():
            steps += _steps(inputs, up, downs[r % len(downs)])
            r += 1
    return steps
