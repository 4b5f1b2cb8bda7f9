"""What a cell is, for Liberty: pins in CDL header order, each output's function from the cell's
Verilog model (run by iverilog over every input combination), the input edges that switch each
output, and how those edges group into Liberty timing arcs."""
import itertools
from dataclasses import dataclass, field
from pathlib import Path

from exs import paths, sim, tools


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
    sense: str                        # positive_unate | negative_unate
    side: tuple[tuple[str, int], ...]
    conditional: bool                 # more than one side state sensitises pin -> output
    rise_edge: int
    fall_edge: int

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
    truth: dict[tuple[int, ...], dict[str, int]]     # input vector -> output levels
    vectors: list[tuple[int, ...]]                   # the walk (exs.sim.vectors)
    edges: list[Edge] = field(default_factory=list)
    groups: list[Group] = field(default_factory=list)

    def function(self, output: str) -> str:
        return sop(self.inputs, {v: o[output] for v, o in self.truth.items()})

    def states(self) -> list[tuple[int, ...]]:
        return list(itertools.product((0, 1), repeat=len(self.inputs)))

    def when(self, vec: tuple[int, ...]) -> str:
        return "&".join(p if b else f"!{p}" for p, b in zip(self.inputs, vec))


def load(cell: str, netlist: Path, model: sim.Model | None = None, work: Path | None = None) -> CellInfo:
    """Pins from the .subckt header of netlist (inputs, VGND VNB VPB VPWR, outputs); truth table from
    the Verilog model (default verilog/<cell>.v)."""
    pins = sim.pins(netlist, cell)
    work = work or paths.build_dir("char", cell)
    work.mkdir(parents=True, exist_ok=True)
    states = list(itertools.product((0, 1), repeat=len(pins.inputs)))
    levels = sim.expected(cell, states, pins, model, work)
    truth = {s: lv for s, lv in zip(states, levels)}
    info = CellInfo(cell, pins.inputs, pins.outputs, truth, sim.vectors(len(pins.inputs)))
    info.edges = _edges(info)
    info.groups = _groups(info)
    for o in info.outputs:
        if not any(g.output == o for g in info.groups):
            raise tools.ToolError(f"{cell}: output {o} never switches with an input (constant?)")
    return info


def _edges(info: CellInfo) -> list[Edge]:
    out = []
    v = info.vectors
    for k in range(1, len(v)):
        i = next(j for j in range(len(info.inputs)) if v[k][j] != v[k - 1][j])
        before, after = info.truth[v[k - 1]], info.truth[v[k]]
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
