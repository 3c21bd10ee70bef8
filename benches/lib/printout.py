"""The figure lines and the exit of a bench, in the "name = value" form that signoff judges."""
import sys


def show(values, *names):
    """One line a figure of values, in the order of names (by default, of values). A name may carry a
    format spec after a colon ("power_mw:.3f")."""
    for item in names or values:
        name, _, spec = item.partition(":")
        print(f"{name} = {format(values[name], spec)}")


def run(main, bench, errors):
    """Exits with main's code, or with 1 and the message on stderr when main raises one of errors."""
    try:
        code = main()
    except errors as exc:
        print(f"{bench}: {exc}", file=sys.stderr)
        code = 1
    sys.exit(code)
