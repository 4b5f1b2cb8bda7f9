"""The rule table against itself: the real table loads, and damaged copies are refused with a clear RuleError."""
import ast
import re

import pytest

from exs import paths, rules

REAL = paths.RULES.read_text()


def _write(tmp_path, text):
    p = tmp_path / "rules.toml"
    p.write_text(text)
    return p


def _edit(pattern: str, new: str) -> str:
    """The real table's text with exactly one line matching pattern replaced by new."""
    text, n = re.subn(pattern, new, REAL, count=0, flags=re.M)
    assert n == 1, f"{pattern!r} matched {n} lines of {paths.RULES}"
    return text


def _rule_line(name: str) -> str:
    return rf'^"{re.escape(name)}" = [^\n]*\n'


def _template_line(name: str) -> str:
    return rf"^{re.escape(name)} = [^\n]*\n"


def _without_section(name: str) -> str:
    """The real text with [name] and every line up to the next section header cut out."""
    text, n = re.subn(rf"^\[{name}\][^\n]*\n(?:(?!\[)[^\n]*\n)*", "", REAL, flags=re.M)
    assert n == 1, name
    return text


def test_real_table_loads():
    R = rules.load()
    assert R.dbu == 0.001 and R.grid == 5
    for name in rules.NEEDED_RULES:
        assert name in R.rules, name
        v = R.area(name) if name in rules.AREA_RULES else R.r(name)
        assert v > 0, name
    for name in rules.NEEDED_TEMPLATE:
        R.t(name)
    for name in rules.NEEDED_LAYERS:
        assert len(R.layer(name)) == 2
    # spot values in dbu, straight from the SKY130 rule names
    assert R.r("li.3") == 170 and R.r("poly.2") == 210 and R.r("difftap.3") == 270
    assert R.t("height") == 2720 and R.t("site") == 460
    assert R.area("li.6") == 56100


def test_real_table_loads_by_path():
    assert rules.load(paths.RULES) == rules.load()


def test_unknown_names_are_refused():
    R = rules.load()
    with pytest.raises(rules.RuleError, match="no 'li.99' in \\[rules\\]"):
        R.r("li.99")
    with pytest.raises(rules.RuleError, match="no 'nope' in \\[template\\]"):
        R.t("nope")
    with pytest.raises(rules.RuleError, match="no layer 'met9'"):
        R.layer("met9")
    with pytest.raises(rules.RuleError, match="no area rule 'li.3'"):
        R.area("li.3")
    with pytest.raises(rules.RuleError, match="off the 0.005 um manufacturing grid"):
        R.um(0.172)


@pytest.mark.parametrize("name", rules.NEEDED_RULES)
def test_missing_rule(tmp_path, name):
    p = _write(tmp_path, _edit(_rule_line(name), ""))
    with pytest.raises(rules.RuleError, match=rf"no '{re.escape(name)}' in \[rules\]|no area rule '{re.escape(name)}'"):
        rules.load(p)


@pytest.mark.parametrize("name", rules.NEEDED_TEMPLATE)
def test_missing_template_constant(tmp_path, name):
    p = _write(tmp_path, _edit(_template_line(name), ""))
    with pytest.raises(rules.RuleError, match=rf"no '{re.escape(name)}' in \[template\]"):
        rules.load(p)


@pytest.mark.parametrize("name", rules.NEEDED_LAYERS)
def test_missing_layer(tmp_path, name):
    p = _write(tmp_path, _edit(_template_line(name), ""))
    with pytest.raises(rules.RuleError, match=rf"no layer '{re.escape(name)}'"):
        rules.load(p)


@pytest.mark.parametrize("pattern,new,value", [
    (_rule_line("li.1"), '"li.1" = 0.171\n', "0.171"),
    (_rule_line("poly.2"), '"poly.2" = 0.2125\n', "0.2125"),
    (_template_line("gate_contact_y"), "gate_contact_y = 1.163\n", "1.163"),
    (_template_line("nwell_y"), "nwell_y = [1.305, 2.911]\n", "2.911"),
])
def test_off_grid_value(tmp_path, pattern, new, value):
    p = _write(tmp_path, _edit(pattern, new))
    with pytest.raises(rules.RuleError, match=rf"{re.escape(value)} um is off the 0.005 um manufacturing grid"):
        rules.load(p)


@pytest.mark.parametrize("pattern,new,why", [
    (_template_line("diff_edge"), "diff_edge = 0.13\n", "diff_edge is less than half of difftap.3"),
    (_template_line("poly_edge"), "poly_edge = 0.1\n", "poly_edge is less than half of poly.2"),
    (_template_line("li_edge"), "li_edge = 0.08\n", "li_edge is less than half of li.3"),
    (_template_line("gate_l"), "gate_l = 0.145\n", "gate_l is below poly.1a"),
    (_template_line("ndiff_y1_max"), "ndiff_y1_max = 1.0\n", "ndiff_y1_max is closer to the nwell than difftap.9"),
    (_template_line("pdiff_y0_min"), "pdiff_y0_min = 1.4\n", "pdiff_y0_min is not enclosed by the nwell"),
    (_template_line("gate_contact_y"), "gate_contact_y = 1.06\n", "gate_contact_y leaves less than licon.14"),
    (_template_line("site"), "site = 0.462\n", "off the 0.005 um manufacturing grid"),
    (_rule_line("li.3"), '"li.3" = 0\n', "rule li.3 must be positive"),
    (_rule_line("m1.6"), '"m1.6" = -0.083\n', "rule m1.6 must be positive"),
    (_template_line("gate_contact_y"), "gate_contact_y = 1.19\n", "closer than licon.9 to psdm"),
    (_rule_line("li.3"), '"li.3" = "0.17"\n', "[rules] 'li.3': '0.17' is not a number"),
    (_rule_line("m1.6"), '"m1.6" = "big"\n', "[rules] 'm1.6': 'big' is not a number"),
    (_template_line("mcon"), "mcon = [67]\n", "[layers] 'mcon' must be [layer, datatype]"),
    ("manufacturing = 0.005\n", "", "[grid] needs dbu and manufacturing"),
])
def test_inconsistent_table(tmp_path, pattern, new, why):
    p = _write(tmp_path, _edit(pattern, new))
    with pytest.raises(rules.RuleError, match=re.escape(why)):
        rules.load(p)


def test_diff_edge_exactly_half_is_accepted(tmp_path):
    """The boundary of the diff_edge check: half of difftap.3 (0.135) loads."""
    assert "diff_edge = 0.135" in REAL
    R = rules.load(_write(tmp_path, REAL))
    assert 2 * R.t("diff_edge") == R.r("difftap.3")


@pytest.mark.parametrize("section", ["grid", "rules", "template", "layers"])
def test_missing_section(tmp_path, section):
    text = _without_section(section)
    assert f"[{section}]" not in text
    p = _write(tmp_path, text)
    with pytest.raises(rules.RuleError, match=rf"has no \[{section}\] section"):
        rules.load(p)


def test_invalid_toml(tmp_path):
    p = _write(tmp_path, _edit(_rule_line("li.3"), '"li.3" = = 0.17\n'))
    with pytest.raises(rules.RuleError, match="is not valid TOML"):
        rules.load(p)


def test_missing_file(tmp_path):
    with pytest.raises(rules.RuleError, match="rule table not found: .*nosuch.toml"):
        rules.load(tmp_path / "nosuch.toml")


# ------------------------------------------------------------------ no geometry number in code

ALLOWED_INTS = {0, 1, 2}    # zero, unit steps and halving; every length comes from the table


def numeric_literals(source: str) -> list[tuple[int, object]]:
    """(line, value) of every numeric literal that is a float, complex or an int other than 0, 1, 2."""
    out = []
    for node in ast.walk(ast.parse(source)):
        if isinstance(node, ast.Constant) and type(node.value) in (int, float, complex):
            if not (type(node.value) is int and node.value in ALLOWED_INTS):
                out.append((node.lineno, node.col_offset, node.value))
    return [(line, v) for line, _, v in sorted(out, key=lambda t: t[:2])]


def test_literal_finder_finds_geometry():
    """The checker below is not vacuous: it sees a micron value, a dbu value and a scaled number."""
    src = "a = 0.17\nb = x + 170\nc = 1e-3\nd = 2 * y - 1\n"
    assert [v for _, v in numeric_literals(src)] == [0.17, 170, 1e-3]


@pytest.mark.parametrize("module", ["generate.py", "template.py", "order/__init__.py"])
def test_no_geometry_number_in_code(module):
    src = (paths.ROOT / "exs" / module).read_text()
    assert numeric_literals(src) == []
    # nor a number hidden in a string (e.g. float("0.17"))
    strings = [n.value for n in ast.walk(ast.parse(src)) if isinstance(n, ast.Constant) and isinstance(n.value, str)]
    assert not [s for s in strings if re.fullmatch(r"\s*-?\d*\.\d+\s*", s)]
