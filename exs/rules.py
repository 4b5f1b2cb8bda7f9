"""The rule table: read once, checked against itself, handed out in integer database units."""
import tomllib
from dataclasses import dataclass
from pathlib import Path

from . import paths

# Every rule the generator uses; a table missing one is refused before any layout is drawn.
NEEDED_RULES = (
    "poly.1a", "poly.2", "poly.4", "poly.7", "poly.8", "difftap.1", "difftap.2", "difftap.3",
    "difftap.8", "difftap.9", "licon.1", "licon.2", "licon.4", "licon.5a", "licon.5c", "licon.8",
    "licon.8a", "licon.9", "licon.11a", "licon.14", "licon.15", "npc.1", "npc.2", "psd.1", "psd.2", "psd.5a", "li.1", "li.3", "li.5", "li.6",
    "ct.1", "ct.2", "m1.1", "m1.2", "m1.4", "m1.5", "m1.6", "nwell.1", "hvtp.1",
)
NEEDED_TEMPLATE = (
    "height", "site", "rail_met1_half", "rail_li_half", "rail_mcon_x0", "nwell_y", "nwell_x_ext",
    "hvtp_y", "nsdm_y", "psdm_y", "ndiff_y0", "ndiff_y1_max", "pdiff_y1", "pdiff_y0_min",
    "gate_contact_y", "diff_edge", "poly_edge", "li_edge", "track_x", "track_y", "pin_size", "gate_l",
)
NEEDED_LAYERS = (
    "nwell", "nwell_pin", "nwell_label", "pwell_pin", "pwell_label", "diff", "poly", "licon", "li1",
    "li1_pin", "li1_label", "mcon", "met1", "met1_pin", "met1_label", "nsdm", "psdm", "hvtp", "npc",
    "areaid_sc", "boundary", "text",
)


AREA_RULES = ("li.6", "m1.6")


class RuleError(ValueError):
    """The rule table is missing something or contradicts itself."""


@dataclass(frozen=True)
class Rules:
    dbu: float
    grid: int
    rules: dict
    template: dict
    layers: dict

    def r(self, name: str) -> int:
        """A rule value in dbu."""
        return self._dbu(self.rules, name, "rules")

    def area(self, name: str) -> int:
        """An area rule (um^2) in dbu^2."""
        if name not in AREA_RULES or name not in self.rules:
            raise RuleError(f"rule table has no area rule '{name}'")
        v = self.rules[name]
        if isinstance(v, bool) or not isinstance(v, (int, float)):
            raise RuleError(f"[rules] '{name}': {v!r} is not a number")
        return round(v / self.dbu ** 2)

    def t(self, name: str):
        """A template constant in dbu (a pair for ranges)."""
        return self._dbu(self.template, name, "template")

    def um(self, value: float) -> int:
        """A micron value from a cell description, in dbu, refused if off the manufacturing grid."""
        if isinstance(value, bool) or not isinstance(value, (int, float)):
            raise RuleError(f"{value!r} is not a number")
        d = round(value / self.dbu)
        if abs(d * self.dbu - value) > 1e-9 or d % self.grid:
            raise RuleError(f"{value} um is off the {self.grid * self.dbu} um manufacturing grid")
        return d

    def _dbu(self, table, name, where):
        if name not in table:
            raise RuleError(f"rule table has no '{name}' in [{where}]")
        v = table[name]
        try:
            return [self.um(x) for x in v] if isinstance(v, list) else self.um(v)
        except RuleError as e:
            raise RuleError(f"[{where}] '{name}': {e}") from None

    def layer(self, name: str) -> tuple[int, int]:
        if name not in self.layers:
            raise RuleError(f"rule table has no layer '{name}' in [layers]")
        v = self.layers[name]
        if not (isinstance(v, list) and len(v) == 2 and all(isinstance(x, int) for x in v)):
            raise RuleError(f"[layers] '{name}' must be [layer, datatype], not {v!r}")
        return tuple(v)


def load(path: Path = paths.RULES) -> Rules:
    try:
        data = tomllib.loads(Path(path).read_text())
    except FileNotFoundError:
        raise RuleError(f"rule table not found: {path}") from None
    except tomllib.TOMLDecodeError as e:
        raise RuleError(f"rule table {path} is not valid TOML: {e}") from None
    for section in ("grid", "rules", "template", "layers"):
        if section not in data:
            raise RuleError(f"rule table {path} has no [{section}] section")
    g = data["grid"]
    if "dbu" not in g or "manufacturing" not in g:
        raise RuleError(f"rule table {path}: [grid] needs dbu and manufacturing")
    rules = Rules(dbu=g["dbu"], grid=round(g["manufacturing"] / g["dbu"]), rules=data["rules"],
                  template=data["template"], layers=data["layers"])
    _check(rules)
    return rules


def _check(R: Rules) -> None:
    """The table against itself: everything present, on grid, and the template consistent with the rules."""
    for name in NEEDED_RULES:
        if (R.area(name) if name in AREA_RULES else R.r(name)) <= 0:
            raise RuleError(f"rule {name} must be positive")
    for name in NEEDED_TEMPLATE:
        R.t(name)
    for name in NEEDED_LAYERS:
        R.layer(name)
    if R.t("height") % R.grid or R.t("site") % R.grid:
        raise RuleError("height and site must sit on the manufacturing grid")
    if 2 * R.t("diff_edge") < R.r("difftap.3"):
        raise RuleError("diff_edge is less than half of difftap.3: abutted cells would violate it")
    if 2 * R.t("poly_edge") < R.r("poly.2"):
        raise RuleError("poly_edge is less than half of poly.2: abutted cells would violate it")
    if 2 * R.t("li_edge") < R.r("li.3"):
        raise RuleError("li_edge is less than half of li.3: abutted cells would violate it")
    if R.t("gate_l") < R.r("poly.1a"):
        raise RuleError("gate_l is below poly.1a")
    nw0, _ = R.t("nwell_y")
    if nw0 - R.t("ndiff_y1_max") < R.r("difftap.9"):
        raise RuleError("ndiff_y1_max is closer to the nwell than difftap.9")
    if R.t("pdiff_y0_min") - nw0 < R.r("difftap.8"):
        raise RuleError("pdiff_y0_min is not enclosed by the nwell by difftap.8")
    gy = R.t("gate_contact_y")
    half = R.r("licon.1") // 2
    if gy - half - R.t("ndiff_y1_max") < R.r("licon.14") or R.t("pdiff_y0_min") - gy - half < R.r("licon.14"):
        raise RuleError("gate_contact_y leaves less than licon.14 to a diffusion")
    if R.t("psdm_y")[0] - gy - half < R.r("licon.9"):
        raise RuleError("gate_contact_y puts the poly licons closer than licon.9 to psdm")
