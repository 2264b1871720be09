"""Cascade model of the receive channel, its bench and its records."""

import sys


def run_command(main, name, errors):
    """Run a make target's main, and turn an expected failure into one error line and exit status 1."""
    try:
        main(sys.argv)
    except errors as error:
        print(f"error: {name}: {type(error).__name__}: {error}", file=sys.stderr)
        sys.exit(1)
