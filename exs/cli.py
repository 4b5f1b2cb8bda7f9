"""One clear line for bad input: every `python -m exs.<step>` runs its main through run(), which turns
an error of ours (a missing tool or kit, a malformed description, rule table or view, a command line the
step does not take: the ValueError and RuntimeError subclasses defined in exs) into
`<step>: ERROR <first line>` and exit 2, with no traceback. Anything else is a bug and keeps its
traceback. Every step parses its command line with parser() (unknown arguments are refused, --help
prints the usage) and checks cell names with cells() before it writes anything."""
import argparse
import sys


class UsageError(ValueError):
    """A command line the step does not take, or a cell name that does not exist."""


class Parser(argparse.ArgumentParser):
    """argparse whose complaints are UsageError, so run() prints them as one line."""

    def error(self, message):
        raise UsageError(message)

    def parse_args(self, args=None, namespace=None):
        """An unknown option is named before anything else (argparse would first ask for a missing CELL)."""
        for a in sys.argv[1:] if args is None else args:
            if (a.startswith("-") and len(a) > 1 and a.split("=")[0] not in self._option_string_actions
                    and not self._negative_number_matcher.match(a)):
                raise UsageError(f"unrecognized arguments: {a}")
        return super().parse_args(args, namespace)


def parser(step: str, doc: str | None, **kw) -> Parser:
    """The command line of `python -m exs.<step>`, its help the first paragraph of doc."""
    return Parser(prog=f"python -m exs.{step}", description=(doc or "").strip().split("\n\n")[0], **kw)


def cells(names: list[str], default_all: bool = True) -> list[str]:
    """The named cells (all described cells when none is named and default_all); a name with no
    description in cells/ is refused."""
    from exs import describe, paths
    known = describe.all_cells()
    for n in names:
        if n not in known:
            raise UsageError(f"no description for {n}: {(paths.CELLS / (n + '.toml')).relative_to(paths.ROOT)} missing")
    return list(names) or (known if default_all else [])


def run(prog: str, main, *args) -> int:
    try:
        return main(*args)
    except (ValueError, RuntimeError) as e:
        where = type(e).__module__
        if not (where.startswith("exs.") or where == "__main__"):    # the step's own module runs as __main__
            raise
        print(f"{prog}: ERROR {(str(e).splitlines() or [type(e).__name__])[0]}", file=sys.stderr)
        return 2
