"""The structure of a dynamic cell read from its netlist (schematic or Magic R+C extraction), and the
instrumented or damaged copies the benches run: per output, the gate net of the inverter driving it is
its dynamic node, a pfet gated by the output is its keeper, the nfets from the node to VGND are its
pull-down."""
from dataclasses import dataclass
from pathlib import Path

from exs import extract

NFET, PFET = "sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8_hvt"
GROUND, SUPPLY = "VGND", "VPWR"


@dataclass
class Device:
    line: int            # index in Netlist.lines
    name: str
    kind: str            # "n" | "p"
    d: str
    g: str
    s: str               # net names (nodes joined through parasitic resistors)
    nodes: tuple[str, str, str, str]   # the raw d g s b nodes


@dataclass
class Stage:
    """One output of a dynamic cell: its dynamic node and the devices around it."""
    output: str
    node: str                     # dynamic net
    probe: str                    # a raw node of that net (gate of the output driver)
    keeper: list[Device]
    pulldown: list[Device]
    grounded: list[Device]        # pull-down devices with a channel end on VGND
    internal: list[str]           # pull-down nets other than the dynamic node and VGND
    cone: tuple[str, ...]         # the inputs gating the pull-down and the pull-up (pin order)


class NetlistError(ValueError):
    """The netlist does not have the shape of a dynamic cell."""


class Netlist:
    """The .subckt of a cell (schematic or Magic-extracted, R and C included) as editable lines."""

    def __init__(self, text: str, cell: str):
        self.cell = cell
        self.lines = extract._logical_lines(text)
        start = [i for i, ln in enumerate(self.lines) if ln.split()[0].lower() == ".subckt" and ln.split()[1:2] == [cell]]
        if not start:
            raise NetlistError(f"no .subckt {cell}")
        self.head = start[0]
        self.ports = [w for w in self.lines[self.head].split()[2:] if "=" not in w]
        self.end = next(i for i in range(self.head, len(self.lines)) if self.lines[i].split()[0].lower() == ".ends")
        parent: dict[str, str] = {}

        def find(a):
            parent.setdefault(a, a)
            while parent[a] != a:
                parent[a] = parent[parent[a]]
                a = parent[a]
            return a

        raw = []
        for i in range(self.head + 1, self.end):
            w = self.lines[i].split()
            if w[0][0] in "Rr":
                parent[find(w[1])] = find(w[2])
            elif w[0][0] in "Xx" and len(w) > 5 and w[5] in (NFET, PFET):
                raw.append((i, w))
                for x in w[1:5]:
                    find(x)
        members: dict[str, list[str]] = {}
        for node in list(parent):
            members.setdefault(find(node), []).append(node)
        names = {}
        for root, nodes in members.items():   # a port's name, else Magic's stem of net.tN / net.nN
            ports = [x for x in nodes if x in self.ports]
            stems = {x.rsplit(".", 1)[0] for x in nodes}
            names[root] = ports[0] if ports else stems.pop() if len(stems) == 1 else min(nodes)
        self.net = lambda node: names.get(find(node), node)
        self.devices = [Device(i, w[0], "n" if w[5] == NFET else "p", self.net(w[1]), self.net(w[2]),
                               self.net(w[3]), tuple(w[1:5])) for i, w in raw]
        if not self.devices:
            raise NetlistError(f"{cell}: no {NFET}/{PFET} devices")
        self.outputs = self.ports[self.ports.index(SUPPLY) + 1:]
        self.inputs = self.ports[:self.ports.index(GROUND)]

    def stage(self, output: str) -> Stage:
        out = self.net(output)
        drivers = [d for d in self.devices if out in (d.d, d.s)]
        gates = {d.g for d in drivers}
        if len(gates) != 1 or {d.kind for d in drivers} != {"n", "p"}:
            raise NetlistError(f"{self.cell}: {output} is not driven by one inverter (gates {sorted(gates)})")
        node = gates.pop()
        others = {self.net(o) for o in self.outputs}
        other_nodes = {g for o in self.outputs if o != output
                       for g in {d.g for d in self.devices if self.net(o) in (d.d, d.s)}}
        keeper = [d for d in self.devices if d.kind == "p" and d.g == out and node in (d.d, d.s)]
        seen, todo, pdn = {node}, [node], []
        while todo:
            n = todo.pop()
            for d in self.devices:
                if d.kind == "n" and n in (d.d, d.s) and d not in pdn:
                    pdn.append(d)
                    far = d.s if d.d == n else d.d
                    if far not in seen and far not in (GROUND,) and far not in others | other_nodes:
                        seen.add(far)
                        todo.append(far)
        # keep the devices on paths from the node to VGND: drop those at another output's node, then
        # dead ends (a shared footer reaches the other output's branch)
        pdn = [d for d in pdn if d not in drivers and not ({d.d, d.s} & (others | other_nodes))]
        while True:
            ends = [n for n in {x for d in pdn for x in (d.d, d.s)} - {node, GROUND}
                    if sum(n in (d.d, d.s) for d in pdn) < 2]
            if not ends:
                break
            pdn = [d for d in pdn if not ({d.d, d.s} & set(ends))]
        if not pdn:
            raise NetlistError(f"{self.cell}: dynamic node of {output} has no pull-down")
        probe = next(d.nodes[1] for d in drivers)
        grounded = [d for d in pdn if GROUND in (d.d, d.s)]
        internal = sorted({x for d in pdn for x in (d.d, d.s)} - {node, GROUND})
        pun, todo = [], [node]
        while todo:
            n = todo.pop()
            for d in self.devices:
                if d.kind == "p" and n in (d.d, d.s) and d not in pun + keeper + drivers:
                    pun.append(d)
                    far = d.s if d.d == n else d.d
                    if far != SUPPLY:
                        todo.append(far)
        gates = {d.g for d in pdn + pun}
        cone = tuple(p for p in self.inputs if p in gates)
        return Stage(output, node, probe, keeper, pdn, grounded, internal, cone)

    def stages(self) -> list[Stage]:
        return [self.stage(o) for o in self.outputs]

    # ------------------------------------------------ damaged and instrumented copies

    def text(self, drop=(), add=(), rewire: dict | None = None) -> str:
        """The subckt with device lines `drop` removed, lines `add` appended and terminals rewired
        ({line index: {terminal position 1..4: new node}})."""
        rewire = rewire or {}
        body = []
        for i in range(self.head, self.end):
            if i in drop:
                continue
            w = self.lines[i].split()
            for pos, node in rewire.get(i, {}).items():
                w[pos] = node
            body.append(" ".join(w))
        return "\n".join(body + list(add) + [self.lines[self.end], ""])

    def instrumented(self, keeper=True, sense=False, share_ff=0.0) -> tuple[str, dict[str, str], dict[str, list[str]]]:
        """A copy for the benches: probes on each dynamic node (a 1 ohm stub, so v(xdut.dyn_<o>) is the
        node), optionally the keepers deleted, 0 V sources in series with each grounded pull-down device
        (currents i(v.xdut.vsense_<o>_<k>)), extra capacitance on the pull-down internal nodes.
        Returns (text, {output: probe node}, {output: [sense source names]})."""
        drop, add, rewire, probes, senses = set(), [], {}, {}, {}
        stages = self.stages()
        for st in stages:
            o = st.output.lower()
            probes[st.output] = f"dyn_{o}"
            add.append(f"Rprobe_{o} {st.probe} dyn_{o} 1")
            if not keeper:
                if not st.keeper:
                    raise NetlistError(f"{self.cell}: {st.output} has no keeper to delete")
                drop |= {d.line for d in st.keeper}
            if share_ff:
                gnd = next(d.nodes[0] if d.d == GROUND else d.nodes[2] for d in st.grounded)
                for k, n in enumerate(st.internal):
                    node = next(dv.nodes[0] if dv.d == n else dv.nodes[2] for dv in st.pulldown if n in (dv.d, dv.s))
                    add.append(f"Cshare_{o}_{k} {node} {gnd} {share_ff}f")
        if sense:
            done = {}
            for st in stages:
                o = st.output.lower()
                senses[st.output] = []
                for d in st.grounded:
                    if d.line not in done:   # a device shared by two stages is sensed once
                        pos = 1 if d.d == GROUND else 3
                        done[d.line] = f"vsense_{o}_{len(done)}"
                        rewire[d.line] = {pos: f"{done[d.line]}_n"}
                        add.append(f"{done[d.line]} {done[d.line]}_n {d.nodes[pos - 1]} 0")
                    senses[st.output].append(done[d.line])
        return self.text(drop, add, rewire), probes, senses


def load_netlist(path: Path, cell: str) -> Netlist:
    return Netlist(Path(path).read_text(), cell)
