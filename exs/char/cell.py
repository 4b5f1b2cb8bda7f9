"""What a cell is, for Liberty: pins in CDL header order, each output's function from the cell's
Verilog model (run by iverilog over every input combination), the input edges that switch each
output, and how those edges group into Liberty timing arcs.

A dynamic cell (a `form` in its description, exs.dynamic) has no truth table: its model is stateful
and only the tree's input sequences are legal. Its walk is a cover of the tree's cycles (from all-low
through one evaluation vector and back, in every order the form allows; exs.dynamic.sequence's cycles
are among them), its output levels the model's along that walk. Each (output, input, output edge,
side state) is a one-way group: combinational_rise (evaluate) or combinational_fall (precharge), as
the model switches it, except from the domino CLK: rising_edge (evaluate) and falling_edge (precharge),
clock-to-output arcs as a flop's CK->Q, so the clock ends at CLK and G, P are data it launches.
The Liberty holds per arc and grid point the largest value over its side states (exs.char.run). It has no function but
a statetable (statetable()), and leakage only in the input states whose output levels never depend on the history."""
import itertools
from dataclasses import dataclass, field
from pathlib import Path

from exs import describe, dynamic, paths, sim, tools


@dataclass(frozen=True)
class Edge:
    """One single-input transition of the vector walk: input `pin` rises or falls with the other
    inputs held at `side`; `outputs` maps each output that switches to True when it rises."""
    index: int                        # 1-based position in the walk
    pin: str
    rise: bool
    side: tuple[tuple[str, int], ...]
    outputs: tuple[tuple[str, bool], ...]


@dataclass(frozen=True)
class Group:
    """A Liberty timing (and internal_power) group: output, related input, one side state.
    rise_edge / fall_edge: the edges whose output rises / falls."""
    output: str
    pin: str
    sense: str                        # positive_unate | negative_unate (non_unate: an edge arc, as hd's CK->Q)
    side: tuple[tuple[str, int], ...]
    conditional: bool                 # more than one side state sensitises pin -> output (this way)
    rise_edge: int | None             # None in a combinational_fall / falling_edge group
    fall_edge: int | None             # None in a combinational_rise / rising_edge group
    timing_type: str = "combinational"

    @property
    def when(self) -> str:
        return "&".join(f"{p}" if v else f"!{p}" for p, v in self.side)

    @property
    def sdf_cond(self) -> str:
        return " && ".join(f"{p} == 1'b{v}" for p, v in self.side)


@dataclass
class CellInfo:
    name: str
    inputs: tuple[str, ...]
    outputs: tuple[str, ...]
    truth: dict[tuple[int, ...], dict[str, int]]     # input vector -> output levels (static cells only)
    vectors: list[tuple[int, ...]]                   # the walk (exs.sim.vectors or the dynamic cycles)
    levels: list[dict[str, int]]                     # output levels along the walk
    form: str = "static"
    steady: dict = field(default_factory=dict)      # dynamic: state -> output levels, where history-free
    cycles: list = field(default_factory=list)      # dynamic: every legal cycle (exs.dynamic.cycles) ...
    cycle_arcs: list = field(default_factory=list)  # ... and the arcs each gives
    edges: list[Edge] = field(default_factory=list)
    groups: list[Group] = field(default_factory=list)

    @property
    def dynamic(self) -> bool:
        return self.form != "static"

    def function(self, output: str) -> str | None:
        """The output's function; None for a dynamic output (it holds: no Boolean function of the inputs)."""
        return None if self.dynamic else sop(self.inputs, {v: o[output] for v, o in self.truth.items()})

    def quiet(self) -> frozenset:
        """A dynamic cell's walk edges that switch no output (they get a short window, exs.char.bench)."""
        return frozenset(e.index for e in self.edges if not e.outputs) if self.dynamic else frozenset()

    def states(self) -> list[tuple[int, ...]]:
        """The leakage states."""
        return list(self.steady) if self.dynamic else list(itertools.product((0, 1), repeat=len(self.inputs)))

    def state_levels(self, state: tuple[int, ...]) -> dict[str, int]:
        return self.steady[state] if self.dynamic else self.truth[state]

    def when(self, vec: tuple[int, ...]) -> str:
        return "&".join(p if b else f"!{p}" for p, b in zip(self.inputs, vec))


def load(cell: str, netlist: Path, model: sim.Model | None = None, work: Path | None = None,
         form: str | None = None) -> CellInfo:
    """Pins from the .subckt header of netlist (inputs, VGND VNB VPB VPWR, outputs); output levels from
    the Verilog model (default verilog/<cell>.v); form (default: the description's) picks the walk."""
    pins = sim.pins(netlist, cell)
    work = work or paths.build_dir("char", cell)
    work.mkdir(parents=True, exist_ok=True)
    form = form or describe.form_of(cell)
    if form == "static":
        states = list(itertools.product((0, 1), repeat=len(pins.inputs)))
        truth = dict(zip(states, sim.expected(cell, states, pins, model, work)))
        vecs = sim.vectors(len(pins.inputs))
        info = CellInfo(cell, pins.inputs, pins.outputs, truth, vecs, [truth[v] for v in vecs])
        info.edges = _edges(info)
        info.groups = _groups(info)
    else:
        info = _dynamic(cell, pins, model, work, form)
    for o in info.outputs:
        if not any(g.output == o for g in info.groups):
            raise tools.ToolError(f"{cell}: output {o} never switches with an input (constant?)")
    return info


def _edges(info: CellInfo) -> list[Edge]:
    out = []
    v = info.vectors
    for k in range(1, len(v)):
        i = next(j for j in range(len(info.inputs)) if v[k][j] != v[k - 1][j])
        before, after = info.levels[k - 1], info.levels[k]
        sw = tuple((o, bool(after[o])) for o in info.outputs if after[o] != before[o])
        side = tuple((p, v[k][j]) for j, p in enumerate(info.inputs) if j != i)
        out.append(Edge(k, info.inputs[i], bool(v[k][i]), side, sw))
    return out


def _groups(info: CellInfo) -> list[Group]:
    groups = []
    for o in info.outputs:
        for pin in info.inputs:
            by_side: dict = {}
            for e in info.edges:
                d = dict(e.outputs)
                if e.pin == pin and o in d:
                    by_side.setdefault(e.side, {})["rise" if d[o] else "fall"] = e
            for side, es in sorted(by_side.items()):
                if set(es) != {"rise", "fall"}:
                    raise tools.ToolError(f"{info.name}: {pin}->{o} with {side} switches one way only")
                sense = "positive_unate" if es["rise"].rise else "negative_unate"
                groups.append(Group(o, pin, sense, side, len(by_side) > 1, es["rise"].index, es["fall"].index))
    return groups


def _arcs(info: CellInfo) -> set:
    """(output, pin, pin rises, output rises, side) of every edge that switches an output."""
    return {(o, e.pin, e.rise, up, e.side) for e in info.edges for o, up in e.outputs}


def _cover(cycles: list, arcs: list[set], want: set, low: tuple) -> list[tuple[int, ...]]:
    """A walk from all-low through cycles that together give every arc in want: greedily the cycle
    bringing the most arcs still missing per step (the first of equals)."""
    walk, seen = [low], set()
    while want - seen:
        i = max(range(len(cycles)), key=lambda j: (len(arcs[j] & want - seen) / len(cycles[j]), -j))
        walk += cycles[i]
        seen |= arcs[i]
    return walk


def _walked(info: CellInfo, walk, model, work: Path) -> CellInfo:
    """info with a new walk: the model's levels along it and its edges."""
    pins = sim.Pins(info.inputs, info.outputs)
    new = CellInfo(info.name, info.inputs, info.outputs, {}, walk, sim.expected(info.name, walk, pins, model, work),
                   info.form, info.steady, cycles=info.cycles, cycle_arcs=info.cycle_arcs)
    new.edges = _edges(new)
    return new


def _dynamic(cell: str, pins: sim.Pins, model, work: Path, form: str) -> CellInfo:
    low = tuple(0 for _ in pins.inputs)
    cands = dynamic.cycles(form, pins.inputs)
    odd = [c for c in dynamic.split(dynamic.sequence(form, pins.inputs)) if c not in cands]
    if odd:
        raise tools.ToolError(f"{cell}: exs.dynamic gives cycles outside the {form} order rules: {odd[0]}")
    walk = [low] + [s for c in cands for s in c]
    every = CellInfo(cell, pins.inputs, pins.outputs, {}, walk, sim.expected(cell, walk, pins, model, work), form)
    arcs, k = [], 1
    for c in cands:      # each cycle alone, from the all-low state
        part = CellInfo(cell, pins.inputs, pins.outputs, {}, [low] + c, [every.levels[0]] + every.levels[k:k + len(c)])
        part.edges = _edges(part)
        arcs.append(_arcs(part))
        k += len(c)
    every.cycles, every.cycle_arcs = cands, arcs
    # leakage: the states whose output levels are the same at every visit
    seen: dict = {}
    for v, lv in zip(walk, every.levels):
        seen.setdefault(v, set()).add(tuple(sorted(lv.items())))
    every.steady = {v: dict(next(iter(lvs))) for v, lvs in sorted(seen.items()) if len(lvs) == 1}
    want = set().union(*arcs)
    info = _walked(every, _cover(cands, arcs, want, low), model, work)
    if _arcs(info) != want:
        raise tools.ToolError(f"{cell}: the model's arcs depend on more than the current cycle")
    info.groups = _one_way_groups(info)
    return info


def one_way_type(pin: str, up: bool) -> str:
    """A dynamic arc's timing_type: from the domino CLK a clock edge (rising_edge evaluates, falling_edge
    precharges), from data inputs combinational_rise (evaluate) or combinational_fall (precharge)."""
    if pin == dynamic.CLOCK:
        return "rising_edge" if up else "falling_edge"
    return "combinational_rise" if up else "combinational_fall"


def _one_way_groups(info: CellInfo) -> list[Group]:
    """One group per (output, input, output edge, side state)."""
    groups = []
    for o in info.outputs:
        for pin in info.inputs:
            for up in (True, False):
                kind = one_way_type(pin, up)
                by_side: dict = {}
                for e in info.edges:
                    if e.pin == pin and dict(e.outputs).get(o) is up:
                        first = by_side.setdefault(e.side, e)
                        if first.rise != e.rise:
                            raise tools.ToolError(f"{info.name}: {pin}->{o} with {e.side} is not unate")
                for side, e in sorted(by_side.items()):
                    sense = "non_unate" if kind.endswith("_edge") else "positive_unate" if e.rise == up else "negative_unate"
                    if kind.endswith("_edge") and e.rise != up:
                        raise tools.ToolError(f"{info.name}: {o} {'rises' if up else 'falls'} on the other {pin} edge")
                    groups.append(Group(o, pin, sense, side, len(by_side) > 1, e.index if up else None,
                                        None if up else e.index, kind))
    return groups


def statetable(info: CellInfo) -> dict:
    """A dynamic cell's state for Liberty (as hd's dlclkp): an internal node I<output> per output and one
    row per input vector the tree gives (exs.dynamic.cycles): the node's next state L or H where the model's
    level there never depends on the history, else N (it holds). Vectors the discipline excludes get no
    row. {"inputs": (...), "nodes": (...), "rows": ["L H ... : - - : L N", ...]}"""
    if not info.dynamic:
        raise ValueError(f"{info.name} is static: its outputs have functions, no statetable")
    rows = []
    for v in sorted({info.vectors[0]}.union(*info.cycles)):
        nxt = ["LH"[info.steady[v][o]] if v in info.steady else "N" for o in info.outputs]
        rows.append(" ".join("LH"[b] for b in v) + " : " + " ".join("-" for _ in info.outputs) + " : " + " ".join(nxt))
    return {"inputs": info.inputs, "nodes": tuple(f"I{o}" for o in info.outputs), "rows": rows}


# ---------------------------------------------------------------- function strings


def sop(inputs: tuple[str, ...], table: dict[tuple[int, ...], int]) -> str:
    """A minimal sum of products (prime implicants, then a greedy cover; deterministic) in hd's style:
    '(A&B)', '(A&!B) | (!A&B)'."""
    n = len(inputs)
    ones = sorted(v for v, x in table.items() if x)
    if not ones:
        return "0"
    if len(ones) == 2 ** n:
        return "1"
    # implicants as tuples of 0/1/None
    terms = {tuple(v) for v in ones}
    primes = set()
    while terms:
        merged, used = set(), set()
        tl = sorted(terms, key=lambda t: tuple(-1 if x is None else x for x in t))
        for a, b in itertools.combinations(tl, 2):
            diff = [i for i in range(n) if a[i] != b[i]]
            if len(diff) == 1 and a[diff[0]] is not None and b[diff[0]] is not None:
                m = list(a)
                m[diff[0]] = None
                merged.add(tuple(m))
                used |= {a, b}
        primes |= terms - used
        terms = merged

    def covers(t, v):
        return all(x is None or x == y for x, y in zip(t, v))

    left, cover = set(ones), []
    order = sorted(primes, key=lambda t: (sum(x is not None for x in t), tuple(-1 if x is None else -x for x in t)))
    while left:
        best = max(order, key=lambda t: sum(covers(t, v) for v in left))
        cover.append(best)
        left = {v for v in left if not covers(best, v)}
    cover.sort(key=lambda t: tuple(-1 if x is None else -x for x in t))
    return " | ".join("(" + "&".join(p if x else f"!{p}" for p, x in zip(inputs, t) if x is not None) + ")"
                      for t in cover)
