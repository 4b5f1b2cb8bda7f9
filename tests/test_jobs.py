"""exs.jobs: one limit on the tool runs of every process and thread of a checkout; exs.citimes: the
per-stage table of a run (tried on hand-written records)."""
import subprocess
import sys
import threading
import time

import pytest

from exs import citimes, jobs


@pytest.fixture(autouse=True)
def own_slots(tmp_path, monkeypatch):
    """Slots of their own, apart from the tool runs of the test session."""
    monkeypatch.setenv("EXS_JOBS_DIR", str(tmp_path / "slots"))
    (tmp_path / "slots").mkdir()
    return tmp_path / "slots"


def _peak(n_threads: int, limit: int, monkeypatch) -> int:
    """Most threads inside jobs.slot() at once when n_threads want one, with the given limit."""
    monkeypatch.setenv("EXS_JOBS", str(limit))
    inside, peak, lock = [0], [0], threading.Lock()

    def one():
        with jobs.slot():
            with lock:
                inside[0] += 1
                peak[0] = max(peak[0], inside[0])
            time.sleep(0.2)
            with lock:
                inside[0] -= 1

    threads = [threading.Thread(target=one) for _ in range(n_threads)]
    for t in threads:
        t.start()
    for t in threads:
        t.join()
    return peak[0]


def test_limit_holds_over_threads(monkeypatch):
    assert _peak(5, 2, monkeypatch) == 2
    assert _peak(3, 1, monkeypatch) == 1


def test_limit_holds_over_processes(own_slots):
    """A slot held by another process is not given out: with a limit of 1, a second process waits."""
    code = ("import time, sys; from exs import jobs\n"
            "with jobs.slot():\n    print('in', flush=True); time.sleep(float(sys.argv[1]))\n")
    env = {"EXS_JOBS": "1", "EXS_JOBS_DIR": str(own_slots), "PATH": "/usr/bin:/bin"}
    holder = subprocess.Popen([sys.executable, "-c", code, "1.5"], stdout=subprocess.PIPE, text=True, env=env)
    assert holder.stdout.readline().strip() == "in"
    t0 = time.monotonic()
    subprocess.run([sys.executable, "-c", code, "0"], check=True, capture_output=True, env=env)
    waited = time.monotonic() - t0
    holder.wait()
    assert waited > 0.8, f"the second process got the only slot after {waited:.2f} s"


def test_killed_holder_frees_its_slot(own_slots):
    code = "import time; from exs import jobs\nwith jobs.slot():\n    print('in', flush=True); time.sleep(60)\n"
    env = {"EXS_JOBS": "1", "EXS_JOBS_DIR": str(own_slots), "PATH": "/usr/bin:/bin"}
    holder = subprocess.Popen([sys.executable, "-c", code], stdout=subprocess.PIPE, text=True, env=env)
    assert holder.stdout.readline().strip() == "in"
    holder.kill()
    holder.wait()
    t0 = time.monotonic()
    subprocess.run([sys.executable, "-c", code.replace("60", "0")], check=True, capture_output=True, env=env,
                   timeout=10)
    assert time.monotonic() - t0 < 5


def test_a_slot_inside_a_slot_is_the_same(monkeypatch):
    monkeypatch.setenv("EXS_JOBS", "1")
    with jobs.slot():
        with jobs.slot():       # would wait forever for a second slot
            pass


def test_bad_limit_is_refused(monkeypatch):
    monkeypatch.setenv("EXS_JOBS", "two")
    with pytest.raises(ValueError, match="EXS_JOBS"):
        jobs.limit()


# ---------------------------------------------------------------- the ci-times table


RECORDS = [
    {"test": "tests/test_liberty_views.py::test_committed_lib_equals_rebuilt[tt_025C_1v80]", "start": 100.0, "stop": 700.0},
    {"test": "tests/test_proof.py::test_drc_clean[exs_hd__pg_1]", "start": 100.0, "stop": 130.0},
    {"test": "tests/test_proof.py::test_drc_clean[exs_hd__pg_2]", "start": 130.0, "stop": 150.0},
    {"test": "tests/test_liberty.py::test_pg_pins[tt_025C_1v80]", "start": 150.0, "stop": 151.0},
    {"test": "tests/test_rules.py::test_x", "start": 151.0, "stop": 151.5},
]


def test_stages():
    rows = {r["stage"]: r for r in citimes.stages(RECORDS)}
    assert rows[citimes.stage_of(RECORDS[0]["test"])]["seconds"] == 600.0
    drc = rows[citimes.stage_of(RECORDS[1]["test"])]
    assert (drc["tests"], drc["seconds"], drc["start"], drc["stop"]) == (2, 50.0, 100.0, 150.0)
    assert citimes.stage_of(RECORDS[3]["test"]) != citimes.stage_of(RECORDS[0]["test"])
    assert citimes.stage_of(RECORDS[4]["test"]) == "other"


def test_table_goes_between_the_markers():
    table = citimes.render(citimes.stages(RECORDS), {"tt_025C_1v80": (19, 75.0)}, 100.0, 20.0, 600.0, 5, 2, "d")
    assert "2 cores" in table and "10 min 20 s" in table and "| tt_025C_1v80 | 19 | 1 min 15 s |" in table
    assert citimes.render([], {"ss_125C_1v60": (19, 239.6)}, 59.6, 0.0, 59.6, 0, 2, "d").count("4 min 00 s") == 1
    text = f"a\n{citimes.BEGIN}\nold\n{citimes.END}\nb\n"
    assert citimes.splice(text, table) == f"a\n{citimes.BEGIN}\n{table}{citimes.END}\nb\n"
    with pytest.raises(ValueError, match="markers"):
        citimes.splice("no markers here\n", table)
