"""One limit on the tool processes of a checkout (ngspice, Magic, KLayout, netgen, ...): every process and
thread that runs a tool through exs.tools.run (pytest-xdist workers, the pools inside them, make -j)
takes one of N slots first, so N cores run N tools at once however the work is spread.
N: EXS_JOBS if set, else the CPUs this process may use (taskset). A slot is an exclusive flock on
<folder>/slot<k> (folder: EXS_JOBS_DIR, default build/jobs/); the kernel drops it when its holder exits,
so a killed run leaves no slot taken. Waiters queue on <folder>/gate (one at a time looks for a free
slot), so no thread spins.
A thread that holds a slot takes no second one (slot() inside slot() is the same slot), so a caller may
hold one around tools.run, e.g. to time the tool alone."""
import contextlib
import fcntl
import os
import threading
import time
from pathlib import Path

from exs import paths

POLL_S = 0.02
_limit: int | None = None
_mine = threading.local()


def limit() -> int:
    if _limit:
        return _limit
    env = os.environ.get("EXS_JOBS")
    if env:
        from exs.cli import positive_int        # here: exs.cli imports this module
        return positive_int(env, "EXS_JOBS=")
    return len(os.sched_getaffinity(0))


def set_limit(n: int | None) -> None:
    """At most n tools at once for this process (None: back to EXS_JOBS or the CPUs)."""
    global _limit
    if n is not None and n < 1:
        raise ValueError(f"job limit {n}: give at least 1")
    _limit = n


def _try(d, n: int):
    for k in range(n):
        f = open(d / f"slot{k}", "a")
        try:
            fcntl.flock(f, fcntl.LOCK_EX | fcntl.LOCK_NB)
            return f
        except BlockingIOError:
            f.close()
    return None


@contextlib.contextmanager
def slot():
    """Hold one of the limit() slots for the duration of the block."""
    if getattr(_mine, "held", False):
        yield
        return
    d = Path(os.environ["EXS_JOBS_DIR"]) if os.environ.get("EXS_JOBS_DIR") else paths.build_dir("jobs")
    n = limit()
    held = _try(d, n)
    if held is None:
        with open(d / "gate", "a") as gate:
            fcntl.flock(gate, fcntl.LOCK_EX)
            try:
                while (held := _try(d, n)) is None:
                    time.sleep(POLL_S)
            finally:
                fcntl.flock(gate, fcntl.LOCK_UN)
    _mine.held = True
    try:
        yield
    finally:
        _mine.held = False
        fcntl.flock(held, fcntl.LOCK_UN)
        held.close()
