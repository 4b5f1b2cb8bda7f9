"""The tree input discipline of the dynamic forms (exs.dynamic): single-input steps from all-low and back,
only vectors a Kogge-Stone tree can give, in the orders the forms need."""
import pytest

from exs import dynamic, paths

PINS = {
    "domino": ("CLK", "GI", "PI", "GJ", "PJ"),
    "d3l": ("GI", "PI", "GJ", "PJ"),
    "oeo": ("GPRE", "PPRE", "GI", "PI", "GJ", "PJ"),
    "oee": ("GPRE", "PPRE", "GI", "PI", "GJ", "PJ"),
}


@pytest.mark.parametrize("form", PINS)
def test_single_steps_from_and_back_to_low(form):
    steps = dynamic.sequence(form, PINS[form])
    assert not any(steps[0]) and not any(steps[-1])
    assert all(sum(a != b for a, b in zip(x, y)) == 1 for x, y in zip(steps, steps[1:]))


@pytest.mark.parametrize("form", PINS)
def test_only_tree_vectors(form):
    pins = PINS[form]
    for s in dynamic.sequence(form, pins):
        v = dict(zip(pins, s))
        assert not (v["GI"] and v["PI"]) and not (v["GJ"] and v["PJ"])      # G and P of a span exclude
        if form in ("oeo", "oee"):
            assert not (v["GPRE"] and v["PPRE"])


@pytest.mark.parametrize("form", ["oeo", "oee"])
def test_odd_even_evaluation_inputs_follow_from_the_precharge_span(form):
    """GI = GPRE | PPRE & GM and PI = PPRE & PM for some middle span (GM, PM)."""
    for v in dynamic.evaluations(form, PINS[form]):
        assert v["PI"] <= v["PPRE"] and v["GI"] <= v["GPRE"] | v["PPRE"] and v["GI"] >= v["GPRE"]


@pytest.mark.parametrize("form", PINS)
def test_every_evaluation_vector_is_reached(form):
    pins = PINS[form]
    peaks = {max(c, key=sum) for c in dynamic.split(dynamic.sequence(form, pins))}
    want = {tuple(v.get(p, 1 if p == "CLK" else 0) for p in pins) for v in dynamic.evaluations(form, pins)}
    want.discard((0,) * len(pins))       # all-low is no step for the data-driven forms
    assert peaks == want


def test_domino_data_change_only_as_the_discipline_allows():
    pins = PINS["domino"]
    steps = dynamic.sequence("domino", pins)
    for a, b in zip(steps, steps[1:]):
        i = next(k for k in range(len(pins)) if a[k] != b[k])
        if pins[i] != "CLK" and a[0]:
            assert b[i] == 1, "data fell while CLK was high"
    # both orders occur: data before CLK rises, and data rising while CLK is high
    rises = [pins[next(k for k in range(len(pins)) if a[k] != b[k])] for a, b in zip(steps, steps[1:])
             if sum(b) > sum(a)]
    assert "CLK" in rises and any(r != "CLK" for r in rises)
    assert any(a[0] and sum(b) > sum(a) for a, b in zip(steps, steps[1:]))


@pytest.mark.parametrize("form, first", [("oee", True), ("oeo", False)])
def test_odd_even_fall_order(form, first):
    """Even: the precharge inputs fall before the evaluation inputs; odd: after them."""
    pins = PINS[form]
    pre = [pins.index("GPRE"), pins.index("PPRE")]
    for c in dynamic.split(dynamic.sequence(form, pins)):
        peak = c.index(max(c, key=sum))
        falls = [next(k for k in range(len(pins)) if a[k] != b[k]) for a, b in zip(c[peak:], c[peak + 1:])]
        kinds = [k in pre for k in falls]
        assert kinds == sorted(kinds, reverse=first)


@pytest.mark.parametrize("form, pins, msg", [
    ("latch", ("GI",), "is not one of"),
    ("domino", ("GI", "PI"), r"missing \['CLK'\]"),
    ("d3l", ("CLK", "GI"), r"not allowed \['CLK'\]"),
    ("oeo", ("GI", "PI", "GJ"), r"missing \['GPRE', 'PPRE'\]"),
])
def test_pins_that_do_not_fit_the_form_are_refused(form, pins, msg):
    with pytest.raises(dynamic.FormError, match=msg):
        dynamic.sequence(form, pins)


@pytest.mark.parametrize("form", PINS)
def test_candidate_cycles_hold_the_tree_sequence(form):
    """Every cycle of exs.dynamic.sequence is one of the form's cycles (exs.dynamic.cycles), and every
    candidate is single steps from all-low through one evaluation vector and back, each vector a tree's."""
    cands = dynamic.cycles(form, PINS[form])
    for c in dynamic.split(dynamic.sequence(form, PINS[form])):
        assert c in cands
    evals = [tuple(v.get(p, 1) for p in PINS[form]) for v in dynamic.evaluations(form, PINS[form])]
    for c in cands:
        steps = [(0,) * len(PINS[form])] + c
        assert all(sum(a != b for a, b in zip(x, y)) == 1 for x, y in zip(steps, steps[1:]))
        assert not any(steps[-1]) and max(steps, key=sum) in evals


@pytest.mark.parametrize("form, names, rising", [
    ("domino", ["GI", "CLK"], False),        # data fall before CLK: the node would not precharge
    ("oee", ["GI", "GPRE"], True),           # an evaluation input before the precharge inputs
    ("oee", ["GI", "GPRE"], False),          # even: precharge inputs fall first
    ("oeo", ["GPRE", "GI"], False)])         # odd: precharge inputs fall last
def test_order_rules_refuse_what_the_tree_cannot_give(form, names, rising):
    assert not dynamic.in_order(form, names, rising)
    assert dynamic.in_order(form, names[::-1], rising)


@pytest.mark.parametrize("form", PINS)
def test_every_input_of_a_vector_rises_last_once(form):
    """The proof's walk switches the output from each input that can switch it: per evaluation vector,
    each of its inputs is the last to rise in one cycle."""
    pins = PINS[form]
    lasts = {}
    for c in dynamic.split(dynamic.sequence(form, pins)):
        peak = c.index(max(c, key=sum))
        prev = c[peak - 1] if peak else (0,) * len(pins)
        lasts.setdefault(c[peak], set()).add(pins[next(k for k in range(len(pins)) if prev[k] != c[peak][k])])
    for v in dynamic.evaluations(form, pins):
        peak = tuple(v.get(p, 1) for p in pins)
        ones = {p for p in pins if peak[pins.index(p)] and p not in dynamic.PRECHARGE}
        if ones:
            assert lasts[peak] == ones


def _header_count(text: str) -> int | None:
    """The transistor count a CDL header states ('... N transistors'), None if it states none."""
    import re
    m = re.search(r"^\*.*?\b(\d+) transistors\b", text, re.M)
    return int(m[1]) if m else None


def _device_count(text: str) -> int:
    return sum(1 for ln in text.splitlines() if ln[:1] in "Xx" and "sky130_fd_pr__" in ln)


@pytest.mark.parametrize("cdl", sorted(paths.CDL.glob("exs_hd__dot*.cdl")), ids=lambda p: p.stem)
def test_cdl_header_states_its_devices(cdl):
    text = cdl.read_text()
    assert _header_count(text) == _device_count(text), f"{cdl.name}: header and netlist disagree"


def test_cdl_header_count_catches_a_wrong_header():
    text = (paths.CDL / "exs_hd__dot_dom_1.cdl").read_text()
    n = _device_count(text)
    bad = text.replace(f"{n} transistors", f"{n - 1} transistors", 1)
    assert bad != text and _header_count(bad) != _device_count(bad)
