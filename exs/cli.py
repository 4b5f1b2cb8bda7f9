"""One clear line for bad input: every `python -m exs.<step>` runs its main through run(), which turns
an error of ours (a missing tool or kit, a malformed description, rule table or view, a command line the
step does not take: the ValueError and RuntimeError subclasses defined in exs) into
`<step>: ERROR <first line>` and exit 2, with no traceback. Anything else is a bug and keeps its
traceback. Every step parses its command line with parser() (unknown arguments and option values outside
their domain are refused, --help prints the usage, then the kit and EXS_JOBS are checked) and checks cell
names with cells() before it writes anything. Each option that takes a value converts it with one of the
type= converters below (or has choices)."""
import argparse
import math
import sys
from pathlib import Path

from exs import jobs, tools


class UsageError(ValueError):
    """A command line the step does not take, or a cell name that does not exist."""


class BadValue(UsageError, argparse.ArgumentTypeError):
    """An option value outside its domain: as a type= converter's complaint argparse names the option
    with it; raised anywhere else it is a UsageError."""


class Parser(argparse.ArgumentParser):
    """argparse whose complaints are UsageError, so run() prints them as one line; a command line it
    takes is followed by the check of the set-up, so a step stops on a wrong one before it does anything."""

    def error(self, message):
        raise UsageError(message)

    def parse_args(self, args=None, namespace=None):
        """An unknown option is named before anything else (argparse would first ask for a missing CELL)."""
        for a in sys.argv[1:] if args is None else args:
            if (a.startswith("-") and len(a) > 1 and a.split("=")[0] not in self._option_string_actions
                    and not self._negative_number_matcher.match(a)):
                raise UsageError(f"unrecognized arguments: {a}")
        parsed = super().parse_args(args, namespace)
        tools.pdk_root()
        jobs.limit()
        return parsed


def parser(step: str, doc: str | None, **kw) -> Parser:
    """The command line of `python -m exs.<step>`, its help the first paragraph of doc."""
    return Parser(prog=f"python -m exs.{step}", description=(doc or "").strip().split("\n\n")[0], **kw)


def positive_int(text: str, name: str = "") -> int:
    if not text.isdigit() or int(text) < 1:
        raise BadValue(f"{name}{text!r}: give a positive whole number")
    return int(text)


def positive_float(text: str) -> float:
    try:
        x = float(text)
    except ValueError:
        x = math.nan
    if not 0 < x < math.inf:
        raise BadValue(f"{text!r}: give a positive number")
    return x


def word(text: str) -> str:
    """A label a report prints: letters, digits, '.', '_', '-'."""
    if not text or not all(c.isalnum() or c in "._-" for c in text):
        raise BadValue(f"{text!r}: give a word of letters, digits, '.', '_', '-'")
    return text


def existing_file(text: str) -> Path:
    if not Path(text).is_file():
        raise BadValue(f"{text}: no such file")
    return Path(text)


def existing_dir(text: str) -> Path:
    if not Path(text).is_dir():
        raise BadValue(f"{text}: no such folder")
    return Path(text)


def out_file(text: str) -> Path:
    """A file to write, in a folder that exists."""
    p = Path(text)
    if p.is_dir() or not p.parent.is_dir():
        raise BadValue(f"{text}: {'a folder' if p.is_dir() else 'its folder does not exist'}")
    return p


def out_dir(text: str) -> Path:
    """A folder to write into, made with its parents if missing: no part of it is a file."""
    p = Path(text)
    if file := next((q for q in (p, *p.parents) if q.exists() and not q.is_dir()), None):
        raise BadValue(f"{text}: {file} is a file")
    return p


class Names:
    """A comma list of names from known, or an alias of a list (e.g. 'ci'); an unknown name is refused."""

    def __init__(self, known, what: str, aliases: dict | None = None):
        self.known, self.what, self.aliases = list(known), what, aliases or {}

    def __call__(self, text: str) -> list[str]:
        if text in self.aliases:
            return list(self.aliases[text])
        names = text.split(",")
        if bad := [n for n in names if n not in self.known]:
            raise BadValue(f"unknown {self.what} {bad}; known: {', '.join([*self.aliases, *self.known])}")
        return names


class Pairs:
    """A comma list of KEY=VALUE (none: empty), each key from keys (None: any), each value through value."""

    def __init__(self, keys=None, value=str):
        self.keys, self.value = keys, value

    def __call__(self, text: str) -> dict:
        out = {}
        for item in filter(None, text.split(",")):
            k, eq, v = item.partition("=")
            if not (k and eq and v) or (self.keys is not None and k not in self.keys):
                raise BadValue(f"{item!r}: give KEY=VALUE" + (f", KEY one of {', '.join(self.keys)}" if self.keys else ""))
            out[k] = self.value(v)
        return out


def cells(names: list[str], default_all: bool = True) -> list[str]:
    """The named cells (all described cells when none is named and default_all); a name with no
    description in cells/ is refused."""
    from exs import describe, paths
    known = describe.all_cells()
    for n in names:
        if n not in known:
            raise UsageError(f"no description for {n}: {(paths.CELLS / (n + '.toml')).relative_to(paths.ROOT)} missing")
    return list(names) or (known if default_all else [])


def built(names: list[str]) -> list[str]:
    """The named cells, each with its layout built (build/gds/<cell>.gds): a step that reads the layouts
    refuses one not built before it does anything."""
    from exs import paths
    if missing := [n for n in names if not paths.gds(n).is_file()]:
        raise UsageError(f"{paths.gds(missing[0]).relative_to(paths.ROOT)} missing (python -m exs.build {' '.join(missing)})")
    return names


def run(prog: str, main, *args) -> int:
    try:
        return main(*args)
    except (ValueError, RuntimeError) as e:
        where = type(e).__module__
        if not (where.startswith("exs.") or where == "__main__"):    # the step's own module runs as __main__
            raise
        print(f"{prog}: ERROR {(str(e).splitlines() or [type(e).__name__])[0]}", file=sys.stderr)
        return 2
