"""One clear line for bad input: every `python -m exs.<step>` runs its main through run(), which turns
an error of ours (a missing tool or kit, a malformed description, rule table or view: the ValueError
and RuntimeError subclasses defined in exs) into `<step>: ERROR <first line>` and exit 2, with no
traceback. Anything else is a bug and keeps its traceback."""
import sys


def run(prog: str, main, *args) -> int:
    try:
        return main(*args)
    except (ValueError, RuntimeError) as e:
        where = type(e).__module__
        if not (where.startswith("exs.") or where == "__main__"):    # the step's own module runs as __main__
            raise
        print(f"{prog}: ERROR {(str(e).splitlines() or [type(e).__name__])[0]}", file=sys.stderr)
        return 2
