"""Bad input as a user meets it: each command run in a copy of the checkout with one thing wrong says
what in one line (`<step>: ERROR ...`, exit 2, no traceback) and leaves nothing half-written under
build/ or in lef/ and lib/."""
import hashlib
import os
import re
import shutil
import subprocess
import sys

import pytest

from exs import paths

CASES = paths.ROOT / "tests" / "cases"
COPIED = ("exs", "cells", "cdl", "rules", "verilog", "lef", "lib")
CELL = "exs_hd__pg_1"


@pytest.fixture
def checkout(tmp_path):
    root = tmp_path / "checkout"
    for d in COPIED:
        shutil.copytree(paths.ROOT / d, root / d, ignore=shutil.ignore_patterns("__pycache__"))
    return root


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
    root = tmp_path_factory.mktemp("cli") / "checkout"
    for d in COPIED + ("reports",):
        shutil.copytree(paths.ROOT / d, root / d, ignore=shutil.ignore_patterns("__pycache__"))
    return root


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
