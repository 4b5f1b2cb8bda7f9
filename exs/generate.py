"""Cell description -> layout, with klayout.db only; every number comes from the rule table."""
from dataclasses import dataclass

import klayout.db as db

from . import describe, template
from .describe import POINT, POWER, Cell
from .rules import Rules


TEXT_LAYERS = ("nwell_label", "pwell_label", "li1_label", "met1_label", "text")


@dataclass
class Placed:
    """x of every slot and gate (dbu), the diffusion extents and the y of each contact strap."""
    slot_x: list
    gate_x: list
    slot_net: list         # per slot: {'n': net, 'p': net}
    gate_net: list
    width: int


def place(cell: Cell, R: Rules) -> Placed:
    """Walk the stacks left to right at the rule-minimum pitch (plus each slot's stated extra room).
    Gates stay in x order; diffusion keeps difftap.3 only from diffusion of its own row, so a one-row
    stack may start over the other row's last stack."""
    L, lc = R.t("gate_l"), R.r("licon.1")
    to_gate = lc // 2 + R.r("licon.11a") + L // 2          # contacted slot centre -> gate centre
    pad_pitch = max(lc + 2 * R.r("licon.8") + R.r("poly.2"), lc + 2 * R.r("li.5") + R.r("li.3"))
    one_pad = lc // 2 + R.r("licon.8") + R.r("poly.2") + L // 2     # a contacted gate beside a bare one
    end = lc // 2 + R.r("licon.5a")                           # end slot centre -> diffusion edge
    slot_x, gate_x, slot_net, gate_net = [], [], [], []
    right = {"n": R.t("diff_edge") - R.r("difftap.3"), "p": R.t("diff_edge") - R.r("difftap.3")}

    def gate_gap(k_new: int) -> int:
        """Least centre distance from the last placed gate to gate number k_new (pads, poly)."""
        pads = (k_new - 1 not in cell.bare) + (k_new not in cell.bare)
        return max(L + R.r("poly.2"), (0, one_pad, pad_pitch)[pads])

    for st in cell.stacks:
        rows = [r for r in ("n", "p") if getattr(st, r)]
        x = max(right[r] for r in rows) + R.r("difftap.3") + end
        if gate_x:
            x = max(x, gate_x[-1] + gate_gap(len(gate_x)) - to_gate)
        for k, g in enumerate(st.gates):
            slot_x.append(x)
            slot_net.append({r: getattr(st, r)[k] if getattr(st, r) else None for r in ("n", "p")})
            contacted = any(not getattr(st, r)[k].startswith("_") for r in rows)
            if k == 0:
                gx = x + to_gate + R.um(st.space[0])
            else:
                least = max(2 * to_gate if contacted else L + R.r("poly.2"), gate_gap(len(gate_x)))
                gx = gate_x[-1] + least + R.um(st.space[k])
                slot_x[-1] = gx - least // 2       # extra room goes between the slot and the gate on its left
            gate_x.append(gx)
            gate_net.append(g)
        x = gate_x[-1] + to_gate + R.um(st.space[-1])
        slot_x.append(x)
        slot_net.append({r: getattr(st, r)[-1] if getattr(st, r) else None for r in ("n", "p")})
        for r in rows:
            right[r] = x + end
    site = R.t("site")
    width = -(-(max(right.values()) + R.t("diff_edge")) // site) * site
    if cell.sites is not None:
        if cell.sites * site < width:
            raise describe.DescriptionError(f"{cell.name}: needs {width // site} sites, description says {cell.sites}")
        width = cell.sites * site
    return Placed(slot_x, gate_x, slot_net, gate_net, width)


class Drawer:
    def __init__(self, cell: Cell, R: Rules):
        self.c, self.R = cell, R
        self.ly = db.Layout()
        self.ly.dbu = R.dbu
        self.top = self.ly.create_cell(cell.name)
        self.pl = place(cell, R)

    def box(self, layer, x0, y0, x1, y1):
        template.box(self.ly, self.top, self.R, layer, min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1))

    def sq(self, layer, x, y, size):
        h = size // 2
        self.box(layer, x - h, y - h, x + h, y + h)

    # --- rows of diffusion -------------------------------------------------------------------
    def diff_y(self, row, w):
        if row == "n":
            y0 = self.R.t("ndiff_y0")
            return y0, y0 + w
        y1 = self.R.t("pdiff_y1")
        return y1 - w, y1

    def strap_y(self, row, w, power):
        """Licon centres in a contacted slot, and the li1 strap over them: inside the diffusion by
        licon.5c, and li.3 clear of the gate-contact row and (unless it is the power net) the rail."""
        R = self.R
        lc, sp, enc, lx = R.r("licon.1"), R.r("licon.2"), R.r("licon.5c"), R.r("li.5")
        y0, y1 = self.diff_y(row, w)
        lo, hi = y0 + enc, y1 - enc
        pad = R.t("gate_contact_y") + (1 if row == "p" else -1) * (lc // 2 + R.r("li.3"))
        rail = R.t("rail_li_half") + R.r("li.3")
        if row == "n":
            hi = min(hi, pad - lx)
            lo = lo if power else max(lo, rail + lx)
        else:
            lo = max(lo, pad + lx)
            hi = hi if power else min(hi, R.t("height") - rail - lx)
        n = (hi - lo + sp) // (lc + sp)
        if n < 1:
            raise describe.DescriptionError(f"{self.c.name}: no room for a licon in the {row} row at W={w * R.dbu}")
        span = n * lc + (n - 1) * sp
        first = (lo + hi - span) // 2 + lc // 2
        first -= first % R.grid
        ys = [first + i * (lc + sp) for i in range(n)]
        return ys, ys[0] - lc // 2 - lx, ys[-1] + lc // 2 + lx

    def rows(self):
        R, pl = self.R, self.pl
        end = R.r("licon.1") // 2 + R.r("licon.5a")
        L, lc = R.t("gate_l"), R.r("licon.1")
        gi = 0
        si = 0
        for st in self.c.stacks:
            k = len(st.gates)
            xs = pl.slot_x[si:si + k + 1]
            gs = pl.gate_x[gi:gi + k]
            for row in (r for r in ("n", "p") if getattr(st, r)):
                w = R.um(st.wn if row == "n" else st.wp)
                if w < R.r("difftap.2"):
                    raise describe.DescriptionError(f"{self.c.name}: transistor width {w * R.dbu} below difftap.2")
                y0, y1 = self.diff_y(row, w)
                if (row == "n" and y1 > R.t("ndiff_y1_max")) or (row == "p" and y0 < R.t("pdiff_y0_min")):
                    raise describe.DescriptionError(f"{self.c.name}: {row} width {w * R.dbu} does not fit the row")
                self.box("diff", xs[0] - end, y0, xs[-1] + end, y1)
                nets = st.n if row == "n" else st.p
                for j, net in enumerate(nets):
                    if net.startswith("_"):
                        continue
                    ys, ly0, ly1 = self.strap_y(row, w, net == POWER[row])
                    for y in ys:
                        self.sq("licon", xs[j], y, lc)
                    if net == POWER[row]:
                        ly0, ly1 = (0, ly1) if row == "n" else (ly0, R.t("height"))
                    elif net in POWER.values():
                        raise describe.DescriptionError(f"{self.c.name}: {net} in the {row} row")
                    self.box("li1", xs[j] - lc // 2, ly0, xs[j] + lc // 2, ly1)
            # a one-row stack's poly runs from its endcap to the far edge of the gate-contact pad
            pad = lc // 2 + R.r("licon.8a")
            y0 = R.t("ndiff_y0") - R.r("poly.8") if st.n else R.t("gate_contact_y") - pad
            y1 = R.t("pdiff_y1") + R.r("poly.8") if st.p else R.t("gate_contact_y") + pad
            for g in gs:
                self.box("poly", g - L // 2, y0, g + L // 2, y1)
            gi += k
            si += k + 1

    # --- gate contacts in the middle row ------------------------------------------------------
    def gate_contacts(self):
        R, pl = self.R, self.pl
        lc, y = R.r("licon.1"), R.t("gate_contact_y")
        ex, ey = R.r("licon.8"), R.r("licon.8a")
        lx = R.r("li.5")
        for i, g in enumerate(pl.gate_x):
            if i in self.c.bare:
                continue
            self.sq("licon", g, y, lc)
            self.box("poly", g - lc // 2 - ex, y - lc // 2 - ey, g + lc // 2 + ex, y + lc // 2 + ey)
            self.box("li1", g - lc // 2 - lx, y - lc // 2, g + lc // 2 + lx, y + lc // 2)
        npc = R.r("licon.15") + lc // 2
        self.box("npc", 0, y - npc, pl.width, y + npc)

    # --- routes and pins ---------------------------------------------------------------------
    def point(self, text: str) -> tuple[int, int]:
        m = POINT.match(text)
        R, pl = self.R, self.pl
        try:
            if m["slot"]:
                i = int(m["slot"][1:])
                st = self._stack_of_slot(i)
                if not getattr(st, m["row"]):
                    raise describe.DescriptionError(f"{self.c.name}: point {text!r}: slot s{i} has no {m['row']} row")
                w = R.um(st.wn if m["row"] == "n" else st.wp)
                ys, _, _ = self.strap_y(m["row"], w, False)
                return pl.slot_x[i], ys[0] if m["row"] == "n" else ys[-1]
            if m["gate"]:
                return pl.gate_x[int(m["gate"][1:])], R.t("gate_contact_y")
            ref, y = m["ref"], R.um(float(m["y"]))
            if ref is None:
                return R.um(float(m["x"])), y
            off = R.um(abs(float(m["off"]))) * (-1 if m["off"][0] == "-" else 1) if m["off"] else 0
            i = int(ref[1:])
            tx0, tp = R.t("track_x")
            return {"s": lambda: pl.slot_x[i], "g": lambda: pl.gate_x[i], "t": lambda: tx0 + i * tp}[ref[0]]() + off, y
        except IndexError:
            raise describe.DescriptionError(f"{self.c.name}: point {text!r} names a slot or gate that does not exist") from None

    def _stack_of_slot(self, i):
        for st in self.c.stacks:
            if i <= len(st.gates):
                return st
            i -= len(st.gates) + 1
        raise IndexError(i)

    def routes(self):
        R = self.R
        for r in self.c.routes:
            if r.layer == "poly":       # as tall as a gate-contact pad, flush with the end gates
                half = R.r("licon.1") // 2 + R.r("licon.8a")
                ext = R.t("gate_l") // 2
            elif r.layer == "li1":
                half, ext = R.r("li.1") // 2, R.r("li.1") // 2
            else:
                half = R.r("ct.1") // 2 + R.r("m1.4")
                ext = R.r("ct.1") // 2 + R.r("m1.5")
            pts = [self.point(p) for p in r.path]
            if len(pts) == 1:
                pts = pts * 2
            for (x0, y0), (x1, y1) in zip(pts, pts[1:]):
                if x0 != x1 and y0 != y1:
                    raise describe.DescriptionError(f"{self.c.name}: route on {r.net} has a diagonal step")
                self.box(r.layer, min(x0, x1) - ext, min(y0, y1) - (ext if x0 == x1 else half),
                         max(x0, x1) + ext, max(y0, y1) + (ext if x0 == x1 else half))
            for p in r.mcon:
                x, y = self.point(p)
                self.sq("mcon", x, y, R.r("ct.1"))

    def pins(self):
        R = self.R
        tx0, tp = R.t("track_x")
        ty0, tq = R.t("track_y")
        lc, gy, lx = R.r("licon.1"), R.t("gate_contact_y"), R.r("li.5")
        for name, (i, j) in self.c.pins.items():
            x, y = tx0 + i * tp, ty0 + j * tq
            h = R.t("pin_size") // 2
            if not (h <= x - R.t("li_edge") and x + h + R.t("li_edge") <= self.pl.width and 0 < y - h and y + h < R.t("height")):
                raise describe.DescriptionError(f"{self.c.name}: pin {name} at track ({i}, {j}) is not inside the cell")
            self.sq("li1", x, y, 2 * h)
            for g in self.pl.gate_x:
                if abs(x - g) <= lc // 2 + lx - h and abs(y - gy) < lc:
                    # a pin on a gate pad: the pad grows to hold the whole square, without a notch
                    self.box("li1", g - lc // 2 - lx, min(gy - lc // 2, y - h), g + lc // 2 + lx, max(gy + lc // 2, y + h))
            template.label(self.ly, self.top, R, "li1_pin", "li1_label", name, x, y)

    def draw(self) -> db.Layout:
        self.rows()
        self.gate_contacts()
        self.routes()
        self.pins()
        template.frame(self.ly, self.top, self.R, self.pl.width)
        texts = {self.ly.layer(*self.R.layer(n)) for n in TEXT_LAYERS}
        for li in self.ly.layer_indexes():
            if li in texts:
                continue
            merged = db.Region(self.top.shapes(li)).merged()
            self.top.shapes(li).clear()
            self.top.shapes(li).insert(merged)
        return self.ly


def generate(cell: Cell, R: Rules) -> db.Layout:
    return Drawer(cell, R).draw()
