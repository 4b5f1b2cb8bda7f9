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
    pad_x: list            # per gate: x of its contact (gate x + the description's offset)


def raised_y(R: Rules) -> int:
    """Centre of the second (raised) contact row: a pad's poly height plus poly.2 above the first row's."""
    return R.t("gate_contact_y") + R.r("licon.1") + 2 * R.r("licon.8a") + R.r("poly.2")


def contact_y(cell: Cell, R: Rules, k: int) -> int:
    return raised_y(R) if k in cell.raised else R.t("gate_contact_y")


def gate_widths(st) -> dict:
    """Per row that has devices: the width (um) of each gate's device."""
    return {r: (st.wn if r == "n" else st.wp) for r in ("n", "p") if getattr(st, r)}


def place(cell: Cell, R: Rules) -> Placed:
    """Walk the stacks left to right at the rule-minimum pitch (plus each slot's stated extra room).
    Gates stay in x order; diffusion keeps difftap.3 only from diffusion of its own row, so a one-row
    stack may start over the other row's last stack. Two neighbouring gates of different widths in a
    row (a notched strip) stand poly.4 + poly.7 apart: the wider device's diffusion reaches poly.7 past
    its gate and stops poly.4 short of the narrower gate. With li5 = "auto" each gate also keeps poly.2
    between its poly in the contact row (line, contact pad and jog to an offset contact) and every
    earlier gate's of another net; otherwise contacted gates keep the fixed pad pitch. A raised contact
    (cell.raised) counts in its own row only: in the first row its gate is a bare line."""
    L, lc = R.t("gate_l"), R.r("licon.1")
    to_gate = lc // 2 + R.r("licon.11a") + L // 2          # contacted slot centre -> gate centre
    pad_pitch = max(lc + 2 * R.r("licon.8") + R.r("poly.2"), lc + 2 * R.r("li.5") + R.r("li.3"))
    one_pad = lc // 2 + R.r("licon.8") + R.r("poly.2") + L // 2     # a contacted gate beside a bare one
    notch = L + R.r("poly.4") + R.r("poly.7")                 # gate to gate across a width step
    end = lc // 2 + R.r("licon.5a")                           # end slot centre -> diffusion edge
    slot_x, gate_x, slot_net, gate_net, pad_x = [], [], [], [], []
    spans = []                        # per gate: {row: poly x extent} in each contact row (raised or not)
    right = {"n": R.t("diff_edge") - R.r("difftap.3"), "p": R.t("diff_edge") - R.r("difftap.3")}

    def gate_gap(k_new: int) -> int:
        """Least centre distance from the last placed gate to gate number k_new (pads, poly)."""
        pads = (k_new - 1 not in cell.bare) + (k_new not in cell.bare)
        return max(L + R.r("poly.2"), (0, one_pad, pad_pitch)[pads])

    def span(k: int, dx: int, raised: bool = False) -> tuple[int, int]:
        """Poly extent in one contact row of gate k relative to its x: the line, and the pad if its
        contact sits in that row."""
        if k in cell.bare or (k in cell.raised) != raised:
            return -L // 2, L // 2
        h = lc // 2 + R.r("licon.8")
        return min(-L // 2, dx - h), max(L // 2, dx + h)

    def clear_of_earlier(gx: int, k: int, net: str, dx: int) -> int:
        """The least x >= gx at which gate k's contact-row poly keeps poly.2 from every earlier gate's
        of another net (of the same net it may stand closer: the gap is bridged, see bridges())."""
        for _ in range(2 * len(spans) + 1):
            moved = False
            for raised in (False, True):
                lo, hi = span(k, dx, raised)
                for sp, other in zip(spans, gate_net):
                    a, b = sp[raised]
                    gap = gx + lo - b
                    if other != net and (0 < gap < R.r("poly.2") or (gap <= 0 and gx + hi > a)):
                        gx, moved = b + R.r("poly.2") - lo, True
            if not moved:
                return gx
        return gx

    for st in cell.stacks:
        rows = [r for r in ("n", "p") if getattr(st, r)]
        ws = gate_widths(st)
        x = max(right[r] for r in rows) + R.r("difftap.3") + end
        if gate_x:
            x = max(x, gate_x[-1] + (gate_gap(len(gate_x)) if cell.li5 == "sides" else L + R.r("poly.2")) - to_gate)
        for k, g in enumerate(st.gates):
            slot_x.append(x)
            slot_net.append({r: getattr(st, r)[k] if getattr(st, r) else None for r in ("n", "p")})
            contacted = any(not getattr(st, r)[k].startswith("_") for r in rows)
            dx = R.um(st.pad[k])
            if k == 0:
                gx = x + to_gate + R.um(st.space[0])
            else:
                least = 2 * to_gate if contacted else L + R.r("poly.2")
                if any(w[k] != w[k - 1] for w in ws.values()):
                    least = max(least, notch)
                if cell.li5 == "sides":
                    least = max(least, gate_gap(len(gate_x)))
                gx = gate_x[-1] + least + R.um(st.space[k])
                slot_x[-1] = (gx - least // 2) // R.grid * R.grid   # extra room: between the slot and its left gate
            if cell.li5 == "auto":
                moved = clear_of_earlier(gx, len(gate_x), g, dx)
                if k == 0:
                    slot_x[-1] += moved - gx
                else:
                    slot_x[-1] = (gate_x[-1] + moved) // 2 // R.grid * R.grid
                gx = moved
            gate_x.append(gx)
            gate_net.append(g)
            pad_x.append(gx + dx)
            spans.append({raised: tuple(gx + e for e in span(len(gate_x) - 1, dx, raised)) for raised in (False, True)})
        x = gate_x[-1] + to_gate + R.um(st.space[-1])
        slot_x.append(x)
        slot_net.append({r: getattr(st, r)[-1] if getattr(st, r) else None for r in ("n", "p")})
        for r in rows:
            right[r] = x + end
    site = R.t("site")
    edge = max(right.values()) + R.t("diff_edge")
    if cell.li5 == "auto":
        if min(sp[r][0] for sp in spans for r in sp) < R.t("poly_edge"):
            raise describe.DescriptionError(f"{cell.name}: a gate contact reaches past the left cell edge")
        edge = max(edge, *(sp[r][1] + R.t("poly_edge") for sp in spans for r in sp))
    width = -(-edge // site) * site
    if cell.sites is not None:
        if cell.sites * site < width:
            raise describe.DescriptionError(f"{cell.name}: needs {width // site} sites, description says {cell.sites}")
        width = cell.sites * site
    return Placed(slot_x, gate_x, slot_net, gate_net, width, pad_x)


class Drawer:
    def __init__(self, cell: Cell, R: Rules):
        self.c, self.R = cell, R
        self.ly = db.Layout()
        self.ly.dbu = R.dbu
        self.top = self.ly.create_cell(cell.name)
        self.pl = place(cell, R)
        self.pad_li = self._pad_li()

    def _pad_li(self) -> list:
        """Per gate: the li1 box over its contact (x0, y0, x1, y1), or None for a bare gate. li.5's
        enclosure goes on the left and right, or with li5 = "auto" on top and bottom where another
        contact of the same row is too near in x for the wide form."""
        R, pl = self.R, self.pl
        lc, lx = R.r("licon.1"), R.r("li.5")
        wide_pitch = lc + 2 * lx + R.r("li.3")
        out = []
        for i, x in enumerate(pl.pad_x):
            if i in self.c.bare:
                out.append(None)
                continue
            y = contact_y(self.c, R, i)
            xs = [o for j, o in enumerate(pl.pad_x) if j not in self.c.bare and contact_y(self.c, R, j) == y]
            tall = i in self.c.tall or (self.c.li5 == "auto" and i not in self.c.wide
                                        and any(0 < abs(o - x) < wide_pitch for o in xs))
            hx, hy = (lc // 2, lc // 2 + lx) if tall else (lc // 2 + lx, lc // 2)
            out.append((x - hx, y - hy, x + hx, y + hy))
        return out

    def pad_clear(self, x: int) -> tuple[int, int]:
        """Lowest bottom and highest top of the contact li1 within li.3 (in x) of a strap at slot x (a
        bare licon at the first row if none)."""
        R = self.R
        lc, gy = R.r("licon.1"), R.t("gate_contact_y")
        near = [(y0, y1) for x0, y0, x1, y1 in filter(None, self.pad_li)
                if x0 - R.r("li.3") < x + lc // 2 and x - lc // 2 < x1 + R.r("li.3")]
        return min((y0 for y0, _ in near), default=gy - lc // 2), max((y1 for _, y1 in near), default=gy + lc // 2)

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

    def strap_y(self, row, w, power, x=None, keep=None):
        """Licon centres in a contacted slot, and the li1 strap over them: inside the diffusion by
        licon.5c, and li.3 clear of the gate contacts' li1 near slot x and (unless it is the power net) the rail."""
        R = self.R
        lc, sp, enc, lx = R.r("licon.1"), R.r("licon.2"), R.r("licon.5c"), R.r("li.5")
        y0, y1 = self.diff_y(row, w)
        lo, hi = y0 + enc, y1 - enc
        low, high = (R.t("gate_contact_y") - lc // 2, R.t("gate_contact_y") + lc // 2) if x is None else self.pad_clear(x)
        pad = high + R.r("li.3") if row == "p" else low - R.r("li.3")
        rail = R.t("rail_li_half") + R.r("li.3")
        ey = 0 if keep and keep[2] else lx        # li.5 on the sides: the strap ends flush with its licon
        if row == "n":
            hi = min(hi, pad - ey)
            lo = lo if power else max(lo, rail + ey)
        else:
            lo = max(lo, pad + ey)
            hi = hi if power else min(hi, R.t("height") - rail - ey)
        n = (hi - lo + sp) // (lc + sp)
        if n < 1 or (keep and n < keep[1]):
            raise describe.DescriptionError(f"{self.c.name}: no room for a licon in the {row} row at W={w * R.dbu}")
        if keep:                       # only the k lowest or highest, packed there: li1 may run over the rest
            n = keep[1]
            span = n * lc + (n - 1) * sp
            first = lo + lc // 2 if keep[0] == "<" else hi - span + lc // 2
        else:
            span = n * lc + (n - 1) * sp
            first = (lo + hi - span) // 2 + lc // 2
            first -= first % R.grid
        ys = [first + i * (lc + sp) for i in range(n)]
        return ys, ys[0] - lc // 2 - ey, ys[-1] + lc // 2 + ey

    def notched(self, xs, gs, ws):
        """x extent of each gate's diffusion in a strip: equal neighbours meet at their slot; at a width
        step the wider reaches to poly.4 short of the narrower gate, the narrower to the wider gate."""
        R = self.R
        end, L = R.r("licon.1") // 2 + R.r("licon.5a"), R.t("gate_l")
        out = []
        for j in range(len(gs)):
            x0 = xs[0] - end if j == 0 else (xs[j] if ws[j] == ws[j - 1] else
                                            gs[j - 1] + L // 2 + (R.r("poly.4") if ws[j] > ws[j - 1] else 0))
            x1 = xs[-1] + end if j == len(gs) - 1 else (xs[j + 1] if ws[j] == ws[j + 1] else
                                                        gs[j + 1] - L // 2 - (R.r("poly.4") if ws[j] > ws[j + 1] else 0))
            out.append((x0, x1))
        return out

    def rows(self):
        R, pl = self.R, self.pl
        L, lc = R.t("gate_l"), R.r("licon.1")
        gi = 0
        si = 0
        for st in self.c.stacks:
            k = len(st.gates)
            xs = pl.slot_x[si:si + k + 1]
            gs = pl.gate_x[gi:gi + k]
            for row, widths in gate_widths(st).items():
                ws = [R.um(w) for w in widths]
                for w in ws:
                    if w < R.r("difftap.2"):
                        raise describe.DescriptionError(f"{self.c.name}: transistor width {w * R.dbu} below difftap.2")
                    y0, y1 = self.diff_y(row, w)
                    if (row == "n" and y1 > R.t("ndiff_y1_max")) or (row == "p" and y0 < R.t("pdiff_y0_min")):
                        raise describe.DescriptionError(f"{self.c.name}: {row} width {w * R.dbu} does not fit the row")
                for j, (x0, x1) in enumerate(self.notched(xs, gs, ws)):
                    y0, y1 = self.diff_y(row, ws[j])
                    self.box("diff", x0, y0, x1, y1)
                nets = st.n if row == "n" else st.p
                for j, net in enumerate(nets):
                    if net.startswith("_"):
                        continue
                    w = min(ws[max(j - 1, 0)], ws[min(j, k - 1)])       # a slot at a width step: the narrower
                    keep = st.keep.get((row, j))
                    ys, ly0, ly1 = self.strap_y(row, w, net == POWER[row], xs[j], keep)
                    for y in ys:
                        self.sq("licon", xs[j], y, lc)
                        if keep and keep[2]:
                            lx = R.r("li.5")
                            self.box("li1", xs[j] - lc // 2 - lx, y - lc // 2, xs[j] + lc // 2 + lx, y + lc // 2)
                    if net == POWER[row]:
                        ly0, ly1 = (0, ly1) if row == "n" else (ly0, R.t("height"))
                    elif net in POWER.values():
                        raise describe.DescriptionError(f"{self.c.name}: {net} in the {row} row")
                    self.box("li1", xs[j] - lc // 2, ly0, xs[j] + lc // 2, ly1)
            if st.join:                # one-row break: this row's strip runs on from the previous stack's
                w = R.um(gate_widths(st)[st.join][0])
                y0, y1 = self.diff_y(st.join, w)
                self.box("diff", pl.slot_x[si - 1], y0, xs[0], y1)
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
        """A licon on each contacted gate's poly pad, at the gate or offset along its contact row (the pad
        then jogs out from the gate line), under its li1 box (see _pad_li); npc over the whole first row,
        grown up over each raised contact (gaps below npc.2 filled)."""
        R, pl = self.R, self.pl
        lc, gy = R.r("licon.1"), R.t("gate_contact_y")
        ex, ey = R.r("licon.8"), R.r("licon.8a")
        npc = R.r("licon.15") + lc // 2
        region = db.Region(db.Box(0, gy - npc, pl.width, gy + npc))
        for i, (g, x) in enumerate(zip(pl.gate_x, pl.pad_x)):
            if i in self.c.bare:
                continue
            y = contact_y(self.c, R, i)
            self.sq("licon", x, y, lc)
            self.box("poly", x - lc // 2 - ex, y - lc // 2 - ey, x + lc // 2 + ex, y + lc // 2 + ey)
            if x != g:
                self.box("poly", g, y - lc // 2 - ey, x, y + lc // 2 + ey)
            self.box("li1", *self.pad_li[i])
            if y != gy:
                region.insert(db.Box(x - npc, gy, x + npc, y + npc))
        half = R.r("npc.2") // 2
        region = (region.merged().sized(half).sized(-half) & db.Region(db.Box(0, gy - npc, pl.width, R.t("height")))).merged()
        self.top.shapes(self.ly.layer(*R.layer("npc"))).insert(region)

    def bridges(self):
        """Poly of one net closer than poly.2 in a contact row (place() lets a contact stand that near a
        gate or contact of its own net) joined by poly as tall as a pad: one contact serves both."""
        R, pl, c = self.R, self.pl, self.c
        L, hx = R.t("gate_l"), R.r("licon.1") // 2 + R.r("licon.8")
        hy = R.r("licon.1") // 2 + R.r("licon.8a")
        crosses = [bool(st.p) for st in c.stacks for _ in st.gates]     # the line reaches the raised row
        for y in (R.t("gate_contact_y"), raised_y(R)):
            spans = []
            for k, (g, x) in enumerate(zip(pl.gate_x, pl.pad_x)):
                lo, hi = (g - L // 2, g + L // 2) if y == R.t("gate_contact_y") or crosses[k] else (None, None)
                if k not in c.bare and contact_y(c, R, k) == y:
                    lo, hi = min(lo if lo is not None else x, x - hx), max(hi if hi is not None else x, x + hx)
                if lo is not None:
                    spans.append((lo, hi, pl.gate_net[k]))
            spans.sort()
            for (_, a, net), (b, _, other) in zip(spans, spans[1:]):
                if net == other and 0 < b - a < R.r("poly.2"):
                    self.box("poly", a, y - hy, b, y + hy)

    def raised_checks(self):
        """Where contacts are raised: psdm steps back licon.9 from them (a notch at least psd.2 wide, notches
        closer than psd.1 merged), and the facing diffusion must keep licon.14 from them and stay inside
        psdm by psd.5a; a description asking for less is refused."""
        R, pl, c = self.R, self.pl, self.c
        if not c.raised:
            return
        one_row = [k for k, st in enumerate(st for st in c.stacks for _ in st.gates) if not st.p]
        if set(one_row) & set(c.raised):
            raise describe.DescriptionError(f"{c.name}: gates {sorted(set(one_row) & set(c.raised))} have no pfet: "
                                            f"their poly does not reach the raised contact row")
        lc = R.r("licon.1")
        y = raised_y(R)
        half = max(lc // 2 + R.r("licon.9"), R.r("psd.2") // 2)
        p0 = R.t("psdm_y")[0]
        cut = db.Region()
        for i in c.raised:
            x = pl.pad_x[i]
            cut.insert(db.Box(x - half, p0, x + half, y + lc // 2 + R.r("licon.9")))
        w = R.r("psd.1") // 2
        cut = cut.merged().sized(w).sized(-w)
        layer = lambda n: self.top.shapes(self.ly.layer(*R.layer(n)))
        psdm = db.Region(layer("psdm")).merged() - cut
        layer("psdm").clear()
        layer("psdm").insert(psdm)
        diff = db.Region(layer("diff")).merged()
        pdiff = diff & db.Region(db.Box(0, R.t("gate_contact_y"), pl.width, R.t("height")))
        licons = db.Region([db.Box(pl.pad_x[i] - lc // 2, y - lc // 2, pl.pad_x[i] + lc // 2, y + lc // 2) for i in c.raised])
        if not (licons.sized(R.r("licon.14")) & diff).is_empty():
            raise describe.DescriptionError(f"{c.name}: a raised gate contact stands closer than licon.14 to diffusion "
                                            f"(the facing pfets must be narrower)")
        if not (pdiff.sized(R.r("psd.5a")) - psdm).is_empty():
            raise describe.DescriptionError(f"{c.name}: psdm stepped back from a raised contact no longer encloses "
                                            f"the pfet diffusion by psd.5a (the facing pfets must be narrower)")
        if not psdm.width_check(R.r("psd.1")).is_empty():
            raise describe.DescriptionError(f"{c.name}: psdm between raised contacts is narrower than psd.1")

    # --- routes and pins ---------------------------------------------------------------------
    def point(self, text: str) -> tuple[int, int]:
        m = POINT.match(text)
        R, pl = self.R, self.pl
        try:
            if m["slot"]:
                i = int(m["slot"][1:])
                st, j = self._stack_of_slot(i)
                if not getattr(st, m["row"]):
                    raise describe.DescriptionError(f"{self.c.name}: point {text!r}: slot s{i} has no {m['row']} row")
                ws = gate_widths(st)[m["row"]]
                w = R.um(min(ws[max(j - 1, 0)], ws[min(j, len(ws) - 1)]))
                ys, _, _ = self.strap_y(m["row"], w, False, pl.slot_x[i], st.keep.get((m["row"], j)))
                return pl.slot_x[i], ys[0] if m["row"] == "n" else ys[-1]
            if m["gate"]:
                k = int(m["gate"][1:])
                return pl.pad_x[k], contact_y(self.c, R, k)
            ref, y = m["ref"], R.um(float(m["y"]))
            if ref is None:
                return R.um(float(m["x"])), y
            off = R.um(abs(float(m["off"]))) * (-1 if m["off"][0] == "-" else 1) if m["off"] else 0
            i = int(ref[1:])
            tx0, tp = R.t("track_x")
            return {"s": lambda: pl.slot_x[i], "g": lambda: pl.pad_x[i], "t": lambda: tx0 + i * tp}[ref[0]]() + off, y
        except IndexError:
            raise describe.DescriptionError(f"{self.c.name}: point {text!r} names a slot or gate that does not exist") from None

    def _stack_of_slot(self, i):
        for st in self.c.stacks:
            if i <= len(st.gates):
                return st, i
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
        lc = R.r("licon.1")
        for name, (i, j) in self.c.pins.items():
            x, y = tx0 + i * tp, ty0 + j * tq
            h = R.t("pin_size") // 2
            if not (h <= x - R.t("li_edge") and x + h + R.t("li_edge") <= self.pl.width and 0 < y - h and y + h < R.t("height")):
                raise describe.DescriptionError(f"{self.c.name}: pin {name} at track ({i}, {j}) is not inside the cell")
            self.sq("li1", x, y, 2 * h)
            for x0, y0, x1, y1 in filter(None, self.pad_li):
                if x0 <= x - h and x + h <= x1 and abs(y - (y0 + y1) // 2) < lc:
                    # a pin on a gate pad: the pad grows to hold the whole square, without a notch
                    self.box("li1", x0, min(y0, y - h), x1, max(y1, y + h))
            template.label(self.ly, self.top, R, "li1_pin", "li1_label", name, x, y)

    def draw(self) -> db.Layout:
        self.rows()
        self.gate_contacts()
        self.bridges()
        self.routes()
        self.pins()
        template.frame(self.ly, self.top, self.R, self.pl.width)
        self.raised_checks()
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
