"""The hd frame every cell shares: boundary, rails, wells, implants and the power pins."""
import klayout.db as db

from .rules import Rules


def box(ly: db.Layout, cell: db.Cell, R: Rules, layer: str, x0: int, y0: int, x1: int, y1: int) -> None:
    cell.shapes(ly.layer(*R.layer(layer))).insert(db.Box(x0, y0, x1, y1))


def label(ly: db.Layout, cell: db.Cell, R: Rules, pin_layer: str, text_layer: str, name: str, x: int, y: int) -> None:
    """A pin square on the pin purpose with its text at the centre: Magic makes a port of it."""
    h = R.t("pin_size") // 2
    box(ly, cell, R, pin_layer, x - h, y - h, x + h, y + h)
    cell.shapes(ly.layer(*R.layer(text_layer))).insert(db.Text(name, db.Trans(x, y)))


def frame(ly: db.Layout, cell: db.Cell, R: Rules, width: int) -> None:
    H = R.t("height")
    site = R.t("site")
    if width % site:
        raise ValueError(f"width {width} is not a multiple of the site")
    for lay in ("areaid_sc", "boundary"):
        box(ly, cell, R, lay, 0, 0, width, H)
    ext = R.t("nwell_x_ext")
    box(ly, cell, R, "nwell", -ext, R.t("nwell_y")[0], width + ext, R.t("nwell_y")[1])
    for lay in ("hvtp", "nsdm", "psdm"):
        y0, y1 = R.t(f"{lay}_y")
        box(ly, cell, R, lay, 0, y0, width, y1)
    m1, li = R.t("rail_met1_half"), R.t("rail_li_half")
    c = R.r("ct.1") // 2
    x0 = R.t("rail_mcon_x0")
    for y in (0, H):
        box(ly, cell, R, "met1", 0, y - m1, width, y + m1)
        box(ly, cell, R, "li1", 0, y - li, width, y + li)
        for k in range(width // site):
            x = x0 + k * site
            box(ly, cell, R, "mcon", x - c, y - c, x + c, y + c)
    label(ly, cell, R, "met1_pin", "met1_label", "VGND", x0, 0)
    label(ly, cell, R, "met1_pin", "met1_label", "VPWR", x0, H)
    label(ly, cell, R, "nwell_pin", "nwell_label", "VPB", x0, H)
    label(ly, cell, R, "pwell_pin", "pwell_label", "VNB", x0, 0)
    cell.shapes(ly.layer(*R.layer("text"))).insert(db.Text(cell.name.split("__")[-1], db.Trans(0, 0)))
