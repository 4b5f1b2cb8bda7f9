"""Bad input as a user meets it: each command run in a copy of the checkout with one thing wrong says
what in one line (`<step>: ERROR ...`, exit 2, no traceback) and leaves nothing half-written under
build/ or in lef/ and lib/."""
import hashlib
import os
import re
import runpy
import shutil
import subprocess
import sys
import warnings
from unittest import mock

import pytest

from exs import cli, paths

CASES = paths.ROOT / "tests" / "cases"
COPIED = ("exs", "cells", "cdl", "rules", "verilog", "lef", "lib")
CELL = "exs_hd__pg_1"


def copy(root, dirs=COPIED):
    for d in dirs:
        shutil.copytree(paths.ROOT / d, root / d, ignore=shutil.ignore_patterns("__pycache__"))
    return root


@pytest.fixture
def checkout(tmp_path):
    return copy(tmp_path / "checkout")


def snapshot(root):
    return {p.relative_to(root): hashlib.sha256(p.read_bytes()).hexdigest()
            for d in ("lef", "lib") for p in sorted((root / d).rglob("*")) if p.is_file()}


def run(root, *args, env=None):
    """python -m <args> in the copy; returns (exit code, stderr lines)."""
    e = dict(os.environ, PYTHONPATH=str(root), **(env or {}))
    proc = subprocess.run([sys.executable, "-m", *args], cwd=root, env=e, capture_output=True, text=True,
                          timeout=300)
    return proc.returncode, proc.stderr.splitlines()


def one_line_error(code, err, step, message):
    assert code == 2, err
    assert len(err) == 1 and "Traceback" not in err[0], err
    assert err[0].startswith(f"{step}: ERROR"), err
    assert re.search(message, err[0]), err


def built(root):
    d = root / "build" / "gds"
    return sorted(p.name for p in d.iterdir()) if d.exists() else []


def test_a_cell_name_that_does_not_exist(checkout):
    one_line_error(*run(checkout, "exs.build", "exs_hd__nope_1"), "build", r"no description for exs_hd__nope_1")
    assert built(checkout) == []


def test_a_malformed_description(checkout):
    shutil.copy(CASES / "desc_invalid_toml.toml", checkout / "cells" / f"{CELL}.toml")
    one_line_error(*run(checkout, "exs.build", CELL), "build", rf"cells/{CELL}\.toml")
    assert built(checkout) == []


def test_a_rule_missing_from_the_table(checkout):
    table = checkout / "rules" / "sky130_hd.toml"
    text = table.read_text()
    assert re.search(r'^"li\.5" = ', text, re.M)
    table.write_text(re.sub(r'^"li\.5" = .*\n', "", text, flags=re.M))
    one_line_error(*run(checkout, "exs.build", CELL), "build", r"li\.5")
    assert built(checkout) == []


def test_a_cdl_whose_ports_differ_from_the_description(checkout):
    cdl = checkout / "cdl" / f"{CELL}.cdl"
    text = cdl.read_text()
    cdl.write_text(re.sub(rf"(\.subckt {CELL} A) B ", r"\1 ", text, flags=re.I))
    assert cdl.read_text() != text
    one_line_error(*run(checkout, "exs.build", CELL), "build", r"cdl signal pins \['A', 'G', 'P'\]")
    assert built(checkout) == []


def test_views_of_cells_not_built(checkout):
    before = snapshot(checkout)
    one_line_error(*run(checkout, "exs.lef", "--install"), "lef", r"\.gds missing \(python -m exs\.build ")
    assert snapshot(checkout) == before


@pytest.mark.parametrize("env, message", [
    ({"PATH": ""}, r"'magic' not found on PATH"),
    ({"PDK_ROOT": ""}, r"PDK_ROOT is not set"),
    ({"PDK_ROOT": "/nonexistent"}, r"PDK_ROOT=/nonexistent has no sky130A folder"),
])
def test_a_missing_tool_or_kit(checkout, env, message):
    before = snapshot(checkout)
    out = checkout / "build" / "lib"
    one_line_error(*run(checkout, "exs.liberty", CELL, "--out", str(out), env=env), "liberty", message)
    assert not out.exists() or not any(out.iterdir())
    assert snapshot(checkout) == before


def test_only_our_errors_lose_their_traceback(capsys):
    from exs import cli, describe

    def ours():
        raise describe.DescriptionError("cells/x.toml: missing 'stack'\nsecond line")

    assert cli.run("build", ours) == 2
    assert capsys.readouterr().err == "build: ERROR cells/x.toml: missing 'stack'\n"
    with pytest.raises(ValueError, match="invalid literal"):
        cli.run("build", lambda: int("x"))


def steps() -> list[str]:
    """Every `python -m exs.<step>`: the modules that run as a program."""
    found = []
    for f in sorted((paths.ROOT / "exs").rglob("*.py")):
        mod = ".".join(f.relative_to(paths.ROOT).with_suffix("").parts)
        if f.name == "__main__.py":
            found.append(mod.removesuffix(".__main__"))
        elif 'if __name__ == "__main__":' in f.read_text():
            found.append(mod)
    return [m.removeprefix("exs.") for m in found]


def tree(root):
    return {p.relative_to(root): p.stat().st_mtime_ns for p in sorted(root.rglob("*"))
            if p.is_file() and "__pycache__" not in p.parts}


@pytest.fixture(scope="module")
def quiet_checkout(tmp_path_factory):
    """One copy of the checkout (with reports/) for the command-line cases, which must write nothing."""
    return copy(tmp_path_factory.mktemp("cli") / "checkout", COPIED + ("reports",))


def test_every_step_is_found():
    assert {"build", "lef", "lvs", "kitxor", "views", "liberty", "order", "margin", "block.ks"} <= set(steps())


@pytest.mark.case("c-bad-cell-name")
@pytest.mark.parametrize("step", steps())
@pytest.mark.parametrize("arg, message", [("exs_hd__nope_1", r"exs_hd__nope_1"), ("--no-such-flag", r"--no-such-flag")])
def test_every_step_refuses_what_it_does_not_take(quiet_checkout, step, arg, message):
    """A cell name that does not exist, or an argument the step does not know: one line, exit 2, nothing
    written (a step taking no cell names refuses the name as an unknown argument)."""
    before = tree(quiet_checkout)
    one_line_error(*run(quiet_checkout, f"exs.{step}", arg), step, message)
    assert tree(quiet_checkout) == before


@pytest.mark.parametrize("step", steps())
def test_every_step_has_help(quiet_checkout, step):
    before = tree(quiet_checkout)
    e = dict(os.environ, PYTHONPATH=str(quiet_checkout))
    proc = subprocess.run([sys.executable, "-m", f"exs.{step}", "--help"], cwd=quiet_checkout, env=e,
                          capture_output=True, text=True, timeout=300)
    assert proc.returncode == 0 and proc.stdout.startswith(f"usage: python -m exs.{step}"), proc.stdout + proc.stderr
    assert tree(quiet_checkout) == before


class _Parsed(Exception):
    """Raised in place of parse_args: carries a step's parser out of its main."""


def parsers() -> dict:
    """Each step's argument parser as its main builds it: the step run here as __main__, stopped at parse_args."""
    def stop(self, args=None, namespace=None):
        raise _Parsed(self)
    found = {}
    with mock.patch.object(cli.Parser, "parse_args", stop), warnings.catch_warnings():
        warnings.simplefilter("ignore", RuntimeWarning)     # runpy: a step's module may be imported already
        for step in steps():
            try:
                runpy.run_module(f"exs.{step}", run_name="__main__")
            except _Parsed as e:
                found[step] = e.args[0]
    return found


PARSERS = parsers()
REAL_CELL = "exs_hd__xor2_1"


def test_every_step_parses_its_command_line():
    assert set(PARSERS) == set(steps())


def command_line(step: str) -> list[str]:
    """Positional arguments the step takes: a real cell name where it takes cells, else the first choice."""
    args = []
    for a in PARSERS[step]._actions:
        if a.option_strings:
            continue
        if a.dest in ("cell", "cells"):
            args.append(REAL_CELL)
        elif a.choices:
            args.append(list(a.choices)[0])
        else:
            assert a.nargs in ("*", "?"), f"exs.{step}: fill its argument {a.dest} here"
    return args


@pytest.mark.parametrize("step", steps())
@pytest.mark.parametrize("env, message", [({"PDK_ROOT": "/nokit"}, r"PDK_ROOT=/nokit has no sky130A folder"),
                                          ({"EXS_JOBS": "0"}, r"EXS_JOBS='0': give a positive whole number")],
                         ids=["no kit", "no jobs"])
def test_every_step_stops_on_a_wrong_set_up(quiet_checkout, step, env, message):
    """No kit or a wrong job limit: one line before the step does anything (exs.citimes would clone the
    checkout and run all of CI, exs.liberty characterise every cell)."""
    before = tree(quiet_checkout)
    one_line_error(*run(quiet_checkout, f"exs.{step}", *command_line(step), env=env), step, message)
    assert tree(quiet_checkout) == before


OUTSIDE = {cli.positive_int: "0", cli.positive_float: "-1", cli.word: "a|b", cli.existing_file: "/nokit/file",
           cli.existing_dir: "/nokit", cli.out_file: "/nokit/out.md", cli.out_dir: "cells/exs_hd__pg_1.toml/lib"}


def outside(action) -> str | None:
    """A value outside the argument's domain, known by its choices or its exs.cli converter (None: neither)."""
    if action.choices:
        return "nokit_choice"
    if isinstance(action.type, cli.Names):
        return "nokit_corner"
    if isinstance(action.type, cli.Pairs):
        return "nokit"
    return OUTSIDE.get(action.type)


def value_options() -> list:
    """(step, argument) for every argument of every step that takes a value of a domain: each option with
    a value, each positional with choices (cell names are cli.cells' part)."""
    return [pytest.param(step, a.dest, id=f"{step}:{a.option_strings[0] if a.option_strings else a.dest}")
            for step, p in PARSERS.items() for a in p._actions if (a.option_strings and a.nargs != 0) or a.choices]


@pytest.mark.parametrize("step, dest", value_options())
def test_every_option_refuses_a_value_outside_its_domain(quiet_checkout, step, dest):
    """Every corner list refuses an unknown corner, every other value outside its option's domain is
    refused: one line naming the argument, nothing written."""
    a = next(a for a in PARSERS[step]._actions if a.dest == dest)
    bad = outside(a)
    assert bad, f"exs.{step} {dest}: give it choices or an exs.cli converter"
    assert dest != "corners" or isinstance(a.type, cli.Names)
    name = "/".join(a.option_strings) or a.metavar or dest
    before = tree(quiet_checkout)
    code, err = run(quiet_checkout, f"exs.{step}", *a.option_strings[:1], bad)
    one_line_error(code, err, step, rf"argument {re.escape(name)}: ")
    assert tree(quiet_checkout) == before


def test_the_option_converters(tmp_path):
    """Each converter takes a value of its domain and refuses one just outside it, as a BadValue (a
    UsageError to exs.cli.run, argparse's complaint as a type=)."""
    names, pairs = cli.Names(["a", "b"], "things", {"all": ["a", "b"]}), cli.Pairs(["k"], cli.positive_int)
    (tmp_path / "f").write_text("")
    good = [(cli.positive_int, "3", 3), (cli.positive_float, "2.5", 2.5), (cli.word, "extracted-routed", "extracted-routed"),
            (cli.existing_file, str(tmp_path / "f"), tmp_path / "f"), (cli.existing_dir, str(tmp_path), tmp_path),
            (cli.out_file, str(tmp_path / "new.md"), tmp_path / "new.md"), (cli.out_dir, str(tmp_path / "x" / "y"), tmp_path / "x" / "y"),
            (names, "b,a", ["b", "a"]), (names, "all", ["a", "b"]), (pairs, "k=2", {"k": 2}), (pairs, "", {})]
    for convert, text, value in good:
        assert convert(text) == value
    bad = [(cli.positive_int, ["0", "-3", "1.5", "x", ""]), (cli.positive_float, ["0", "-1", "nan", "inf", "x"]),
           (cli.word, ["", "a|b", "a b"]), (cli.existing_file, [str(tmp_path), str(tmp_path / "nope")]),
           (cli.existing_dir, [str(tmp_path / "f"), str(tmp_path / "nope")]),
           (cli.out_file, [str(tmp_path), str(tmp_path / "nope" / "x.md")]),
           (cli.out_dir, [str(tmp_path / "f"), str(tmp_path / "f" / "x")]),
           (names, ["c", "a,c", "", "ci"]), (pairs, ["k", "=1", "k=", "j=1", "k=0"])]
    for convert, texts in bad:
        for text in texts:
            with pytest.raises(cli.BadValue):
                convert(text)
    assert issubclass(cli.BadValue, cli.UsageError)


@pytest.fixture(scope="module")
def made_checkout(tmp_path_factory):
    """A copy of the checkout with the cells of the checker's case built, as after `make`."""
    root = copy(tmp_path_factory.mktemp("made") / "checkout", COPIED + ("reports",))
    code, err = run(root, "exs.build", REAL_CELL, "exs_hd__dot_dom_1")
    assert code == 0, err
    return root


@pytest.mark.case("c-bad-input-2")
@pytest.mark.parametrize("env, step, args, message", [
    ({"PDK_ROOT": "/nokit"}, "lvs", [REAL_CELL], r"PDK_ROOT=/nokit has no sky130A folder"),
    ({"PDK_ROOT": "/nokit"}, "drc", [REAL_CELL], r"PDK_ROOT=/nokit has no sky130A folder"),
    ({}, "margin", ["--corners", "nokit_corner", "exs_hd__dot_dom_1"], r"unknown corners \['nokit_corner'\]"),
], ids=["lvs", "drc", "margin"])
def test_the_checkers_bad_input_2(made_checkout, env, step, args, message):
    before = tree(made_checkout)
    one_line_error(*run(made_checkout, f"exs.{step}", *args, env=env), step, message)
    assert tree(made_checkout) == before


def test_ci_times_without_its_markers_stops_before_the_run(checkout):
    (checkout / "README.md").write_text("no markers here\n")
    one_line_error(*run(checkout, "exs.citimes"), "citimes", r"README\.md lacks the markers")
    assert not (checkout / "build" / "ci-times").exists()


def layout_steps() -> list[str]:
    """The steps that read the cells' layouts: every file that checks them (cli.built) names its step."""
    texts = (f.read_text() for f in (paths.ROOT / "exs").rglob("*.py"))
    return sorted(re.search(r'cli\.parser\("([\w.]+)"', t).group(1) for t in texts if "cli.built(" in t)


def test_every_layout_step_is_found():
    assert {"lvs", "drc", "kitxor", "margin"} <= set(layout_steps())


@pytest.mark.parametrize("step", layout_steps())
def test_a_cell_not_built_stops_a_step(quiet_checkout, step):
    """A step that reads layouts, named a cell whose layout is not built: one line naming it, nothing written."""
    before = tree(quiet_checkout)
    one_line_error(*run(quiet_checkout, f"exs.{step}", "exs_hd__dot_dom_1"), step,
                   r"build/gds/exs_hd__dot_dom_1\.gds missing \(python -m exs\.build exs_hd__dot_dom_1\)")
    assert tree(quiet_checkout) == before


@pytest.mark.parametrize("step", ["lvs", "drc"])
def test_a_missing_tool_stops_a_step_that_goes_cell_by_cell(made_checkout, step):
    """A missing tool is no failure of one cell (exs.lvs reports those and goes on): it stops the step."""
    one_line_error(*run(made_checkout, f"exs.{step}", REAL_CELL, env={"PATH": ""}), step, r"'magic' not found on PATH")
