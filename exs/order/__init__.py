"""The order search: the narrowest placement of a cell's hand CDL under the generator's pitch rules.

Devices are read from cdl/<cell>.cdl. A placement is a sequence of columns; a column holds one nfet and/or
one pfet on the same gate net (one straight poly). Each device may be flipped (source/drain swapped).
Between two neighbouring devices of one row the diffusion is shared when the facing nets are equal: the
gate pitch is then 0.36 (poly.1a + poly.2) over an uncontacted series node (a net on exactly those two
terminals, no gate, no pin) and 0.42 (licon.1 + 2 licon.11a + gate length) over a contacted one; different
nets break that row's diffusion (0.94: licon.5a, difftap.3 on both sides). A column pitch is the larger
of its two rows'; a row without a device in a column ends its diffusion there (half a break on each
side). The end gates sit 0.47 from the cell edges. Routing is not drawn: gate contacts, li1 and met1 are
left out, so the result is a bound a description can be judged by, not a layout.

search(devices) tries every n/p pairing of each gate net, every column order (dynamic programming over
column subsets, with both flips of both devices of the last column as state) and returns the best;
independent() orders each row alone (columns not aligned: n and p gates joined by jogged poly).
"""
import itertools
import re
from dataclasses import dataclass
from pathlib import Path

from .. import paths
from ..rules import Rules

POWER = {"VGND", "VPWR", "VNB", "VPB"}
DEVICE = re.compile(r"^X\S*\s+(?P<d>\S+)\s+(?P<g>\S+)\s+(?P<s>\S+)\s+\S+\s+(?P<model>sky130_fd_pr__[np]fet\S*)"
                    r"\s+(?P<params>.*)$", re.IGNORECASE)


class OrderError(ValueError):
    """The CDL cannot be read into devices."""


@dataclass(frozen=True)
class Device:
    name: str
    row: str          # n or p
    d: str
    g: str
    s: str
    w: float


def read_cdl(cell: str, folder: Path = paths.CDL) -> tuple[list[Device], set[str]]:
    """The devices of cdl/<cell>.cdl and its port names."""
    path = folder / f"{cell}.cdl"
    if not path.is_file():
        raise OrderError(f"{cell}: no CDL at {path}")
    devices, ports, inside = [], set(), False
    for line in path.read_text().splitlines():
        words = line.split()
        if words[:1] and words[0].lower() == ".subckt" and words[1] == cell:
            ports, inside = set(words[2:]), True
        elif words[:1] and words[0].lower() == ".ends":
            inside = False
        elif inside and (m := DEVICE.match(line)):
            w = re.search(r"\bw=(?P<w>[0-9.e+-]+)", m["params"], re.IGNORECASE)
            if not w:
                raise OrderError(f"{path}: device without w= in {line!r}")
            row = "n" if "nfet" in m["model"] else "p"
            devices.append(Device(words[0], row, m["d"], m["g"], m["s"], float(w["w"])))
    if not devices:
        raise OrderError(f"{path}: no .SUBCKT {cell} with sky130_fd_pr__ devices")
    return devices, ports


@dataclass(frozen=True)
class Pitches:
    shared: int       # dbu, gate to gate over a contacted shared slot
    bare: int         # over an uncontacted series node
    brk: int          # across a diffusion break
    edge: int         # end gate to cell edge
    site: int

    @classmethod
    def of(cls, R: Rules) -> "Pitches":
        L, lc = R.t("gate_l"), R.r("licon.1")
        to_gate = lc // 2 + R.r("licon.11a") + L // 2
        end = lc // 2 + R.r("licon.5a")
        return cls(2 * to_gate, L + R.r("poly.2"), 2 * (to_gate + end) + R.r("difftap.3"),
                   R.t("diff_edge") + end + to_gate, R.t("site"))

    def sites(self, inner: int) -> int:
        return -(-(2 * self.edge + inner) // self.site)


def series_nodes(devices: list[Device], ports: set[str]) -> set[str]:
    """Nets on exactly two source/drain terminals of one row, on no gate and no port: uncontacted if shared."""
    count: dict[str, list[str]] = {}
    for dv in devices:
        for net in (dv.d, dv.s):
            count.setdefault(net, []).append(dv.row)
    gates = {dv.g for dv in devices}
    return {n for n, rows in count.items()
            if len(rows) == 2 and rows[0] == rows[1] and n not in gates and n not in ports and n not in POWER}


def _ends(dv: Device | None, flip: int) -> tuple[str, str] | None:
    if dv is None:
        return None
    return (dv.s, dv.d) if flip else (dv.d, dv.s)


def _pair_pitch(a, b, bare: set[str], P: Pitches) -> int:
    """Gate distance one row asks of two neighbouring columns (a, b: (left net, right net) or None)."""
    if a is None and b is None:
        return 0
    if a is None or b is None:
        return P.brk // 2
    if a[1] != b[0]:
        return P.brk
    return P.bare if a[1] in bare else P.shared


@dataclass
class Placement:
    width: int                    # dbu, cell edge to cell edge before rounding to sites
    sites: int
    columns: list                 # [(gate net, n (left, right) or None, p (left, right) or None, n name, p name)]


def _kind(dv: Device | None) -> tuple:
    """What a device looks like to the search: fingers alike in nets and width are interchangeable."""
    return () if dv is None else (dv.row, dv.g, tuple(sorted((dv.d, dv.s))), dv.w)


def _pairings(devices: list[Device]):
    """Every way of pairing each gate net's nfets with its pfets (the shorter side padded with None)."""
    per_gate = {}
    for dv in devices:
        per_gate.setdefault(dv.g, {"n": [], "p": []})[dv.row].append(dv)
    options = []
    for g, rows in sorted(per_gate.items()):
        ns, ps = rows["n"], rows["p"]
        k = max(len(ns), len(ps))
        ns, ps = ns + [None] * (k - len(ns)), ps + [None] * (k - len(ps))
        seen, opts = set(), []
        for perm in itertools.permutations(range(k)):
            cols = tuple(sorted((_kind(ns[i]), _kind(ps[j])) for i, j in enumerate(perm)))
            if cols not in seen:      # identical fingers give identical columns
                seen.add(cols)
                opts.append([(ns[i], ps[j]) for i, j in enumerate(perm)])
        options.append(opts)
    for combo in itertools.product(*options):
        yield [c for cols in combo for c in cols]


def _best_order(cols, bare: set[str], P: Pitches):
    """Least total inner pitch over all orders and flips of the columns: DP over (used set, last, flips)."""
    n = len(cols)
    flips = [[(fn, fp) for fn in ((0, 1) if c[0] else (0,)) for fp in ((0, 1) if c[1] else (0,))] for c in cols]
    ends = [[(_ends(c[0], fn), _ends(c[1], fp)) for fn, fp in flips[i]] for i, c in enumerate(cols)]
    step = {(i, k, j, m): max(_pair_pitch(a[0], b[0], bare, P), _pair_pitch(a[1], b[1], bare, P))
            for i in range(n) for k, a in enumerate(ends[i]) for j in range(n) if j != i
            for m, b in enumerate(ends[j])}
    best = {}
    for i in range(n):
        for k in range(len(ends[i])):
            best[(1 << i, i, k)] = (0, None)
    for mask in range(1, 1 << n):
        for i in range(n):
            if not mask >> i & 1:
                continue
            for k in range(len(ends[i])):
                cur = best.get((mask, i, k))
                if cur is None:
                    continue
                for j in range(n):
                    if mask >> j & 1:
                        continue
                    for m in range(len(ends[j])):
                        key = (mask | 1 << j, j, m)
                        cost = cur[0] + step[(i, k, j, m)]
                        if key not in best or cost < best[key][0]:
                            best[key] = (cost, (mask, i, k))
    full = (1 << n) - 1
    end = min((v[0], key) for key, v in best.items() if key[0] == full)
    order, key = [], end[1]
    while key is not None:
        order.append((key[1], key[2]))
        key = best[key][1]
    return end[0], order[::-1], ends


def search(devices: list[Device], ports: set[str], P: Pitches) -> Placement:
    bare = series_nodes(devices, ports)
    top = None
    for cols in _pairings(devices):
        inner, order, ends = _best_order(cols, bare, P)
        if top is None or inner < top[0]:
            top = (inner, [(cols[i][0].g if cols[i][0] else cols[i][1].g, *ends[i][k],
                            cols[i][0].name if cols[i][0] else "", cols[i][1].name if cols[i][1] else "")
                           for i, k in order])
    return Placement(2 * P.edge + top[0], P.sites(top[0]), top[1])


def independent(devices: list[Device], ports: set[str], P: Pitches) -> dict[str, int]:
    """Each row ordered alone (no column alignment): its least length in sites."""
    bare = series_nodes(devices, ports)
    out = {}
    for row in ("n", "p"):
        cols = [((dv, None) if row == "n" else (None, dv)) for dv in devices if dv.row == row]
        out[row] = P.sites(_best_order(cols, bare, P)[0]) if cols else 0
    return out
