"""CI time per stage, from a real run: `make venv` and `make test` in a fresh clone of HEAD
(build/ci-times/clone), on the CPUs this process may use; the table goes into README.md between
the ci-times markers.

python -m exs.citimes          (make ci-times; `taskset -c 0,1 make ci-times` for the 2-core figure)

The tests run in parallel (pytest-xdist), so a stage's wall span overlaps others; its worker time is the
sum of its tests' durations (setup, call, teardown). The Liberty rebuild runs every corner in one
pool: its per-corner figure is the ngspice time summed over the cells (each run holds one job slot)."""
import datetime
import json
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

from exs import cli, paths, tools
from exs.char import corners

README = paths.ROOT / "README.md"
BEGIN, END = "<!-- ci-times -->", "<!-- /ci-times -->"
# (stage, test that belongs to it); the first match wins, the last catches the rest
STAGES = (
    ("Liberty rebuild, compared with lib/", lambda t: t.startswith("tests/test_liberty_views.py")),
    ("Liberty checks (parse, flags, OpenSTA)", lambda t: t.startswith("tests/test_liberty")),
    ("Liberty re-simulation (exs.resim)", lambda t: t.startswith("tests/test_resim.py")),
    ("proof DRC (lone, wrap, abutment array)", lambda t: "test_proof.py::test_drc" in t),
    ("proof LVS", lambda t: "test_proof.py::test_lvs" in t),
    ("proof sim (3 corners)", lambda t: "test_proof.py::test_sim" in t),
    ("margins", lambda t: t.startswith(("tests/test_margins.py", "tests/test_glitch_keeper.py"))),
    ("damage", lambda t: t.startswith("tests/test_damage")),
    ("views (LEF, Verilog, kit XOR)", lambda t: t.startswith(("tests/test_lef.py", "tests/test_views.py",
                                                              "tests/test_kitxor.py"))),
    ("pin access (OpenROAD)", lambda t: t.startswith("tests/test_pin_access.py")),
    ("synthesis (ORFS)", lambda t: t.startswith("tests/test_synth.py")),
    ("every-cell block (flow, sign-off)", lambda t: t.startswith("tests/test_block")),
    ("Kogge-Stone blocks", lambda t: t.startswith("tests/test_ks16")),
    ("other", lambda t: True),
)


def stage_of(test: str) -> str:
    return next(name for name, match in STAGES if match(test))


def stages(records: list[dict]) -> list[dict]:
    """Per stage with tests: tests, worker seconds, first start and last stop (epoch s)."""
    out: dict = {}
    for r in records:
        s = out.setdefault(stage_of(r["test"]), {"tests": set(), "seconds": 0.0, "start": r["start"], "stop": r["stop"]})
        s["tests"].add(r["test"])
        s["seconds"] += r["stop"] - r["start"]
        s["start"], s["stop"] = min(s["start"], r["start"]), max(s["stop"], r["stop"])
    return [{"stage": name, "tests": len(out[name]["tests"]), "seconds": out[name]["seconds"],
             "start": out[name]["start"], "stop": out[name]["stop"]} for name, _ in STAGES if name in out]


def liberty_corners(char_dir: Path) -> dict[str, tuple[int, float]]:
    """CI corner -> (cells, ngspice seconds summed) from build/char/<cell>/<corner>.json."""
    out = {}
    for c in corners.CI:
        runs = [json.loads(p.read_text()) for p in sorted(char_dir.glob(f"*/{c}.json"))]
        runs = [r for r in runs if r.get("corner") == c and r["cell"].startswith("exs_hd__")]
        if runs:
            out[c] = (len(runs), sum(r["ngspice_seconds"] for r in runs))
    return out


def _mmss(s: float) -> str:
    m, sec = divmod(round(s), 60)
    return f"{m} min {sec:02d} s" if m else f"{sec} s"


def render(rows: list[dict], lib: dict, t0: float, venv_s: float, test_s: float, n_tests: int, cores: int,
           date: str) -> str:
    L = [f"Measured {date} by `make ci-times`: a fresh clone, `make venv` then `make test`, on {cores} "
         f"core{'s' if cores > 1 else ''} (`taskset`): **{_mmss(venv_s + test_s)}** in all (venv {_mmss(venv_s)}, "
         f"tests {_mmss(test_s)}, {n_tests} passed).", "",
         "| stage | tests | worker time | wall span (from start) |", "|---|--:|--:|--:|"]
    for r in rows:
        L.append(f"| {r['stage']} | {r['tests']} | {_mmss(r['seconds'])} | "
                 f"{_mmss(r['start'] - t0)} to {_mmss(r['stop'] - t0)} |")
    L += ["", "| Liberty corner | cells | ngspice time |", "|---|--:|--:|"]
    L += [f"| {c} | {n} | {_mmss(s)} |" for c, (n, s) in lib.items()]
    return "\n".join(L) + "\n"


class MarkerError(ValueError):
    """README.md has no place for the table."""


def splice(text: str, table: str) -> str:
    """text with the part between the ci-times markers replaced by table."""
    m = re.search(re.escape(BEGIN) + r"\n.*?" + re.escape(END), text, re.S)
    if not m:
        raise MarkerError(f"README.md lacks the markers {BEGIN} ... {END}")
    return text[:m.start()] + f"{BEGIN}\n{table}{END}" + text[m.end():]


def _run(cmd: list[str], cwd: Path, log: Path, env: dict) -> tuple[int, float, str]:
    t0 = time.monotonic()
    lines = []
    with open(log, "w") as f, subprocess.Popen(cmd, cwd=cwd, env=env, stdout=subprocess.PIPE,
                                               stderr=subprocess.STDOUT, text=True) as p:
        for line in p.stdout:
            f.write(line)
            lines.append(line)
            print(line, end="", flush=True)
    return p.returncode, time.monotonic() - t0, "".join(lines[-40:])


def main(argv=None) -> int:
    cli.parser("citimes", __doc__).parse_args(argv)
    for tool in ("git", "make"):
        tools.require(tool)
    splice(README.read_text() if README.is_file() else "", "")     # the markers are there, before an hour's run
    if subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=paths.ROOT,
                      capture_output=True, text=True).stdout.strip():
        print("ci-times: note: uncommitted changes are not in the clone (it is HEAD)", file=sys.stderr)
    d = paths.build_dir("ci-times")
    clone = d / "clone"
    shutil.rmtree(clone, ignore_errors=True)
    subprocess.run(["git", "clone", "--quiet", str(paths.ROOT), str(clone)], check=True)
    times = d / "times.jsonl"
    times.unlink(missing_ok=True)
    env = {k: v for k, v in os.environ.items() if k not in ("EXS_JOBS", "MAKEFLAGS", "MAKELEVEL", "VIRTUAL_ENV")}
    env["EXS_TIMES"] = str(times)
    cores = len(os.sched_getaffinity(0))
    t0 = time.time()
    rc, venv_s, tail = _run(["make", "venv"], clone, d / "venv.log", env)
    if rc == 0:
        rc, test_s, tail = _run(["make", "test"], clone, d / "test.log", env)
    if rc != 0:
        print(f"ci-times: the fresh-clone run failed (exit {rc}), README.md unchanged; see {d}", file=sys.stderr)
        return 1
    passed = re.findall(r"(\d+) passed", tail)
    records = [json.loads(x) for x in times.read_text().splitlines()]
    table = render(stages(records), liberty_corners(clone / "build" / "char"), t0 + venv_s, venv_s, test_s,
                   int(passed[-1]) if passed else 0, cores,
                   datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC"))
    README.write_text(splice(README.read_text(), table))
    print(table)
    return 0


if __name__ == "__main__":
    sys.exit(cli.run("citimes", main, sys.argv[1:]))
