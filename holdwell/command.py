# -----------------------------------------------------------------------------
# command.py    Command-line parsing shared by the readers of holdwell-pair
# -----------------------------------------------------------------------------
# A reader exits 2 on a command line it cannot use and 1 on a record it cannot
# read, so the parser raises UsageError instead of exiting by itself.

import argparse
import sys


class UsageError(ValueError):
    """A command line the reader cannot use."""


class Parser(argparse.ArgumentParser):
    """argparse that raises UsageError in place of printing and exiting."""

    def error(self, message):
        raise UsageError(message)


def run_reader(build_parser, measure, format_figure, argv=None):
    """Parse argv, measure, and print each figure as NAME = VALUE. Returns the
    exit status: 2 for a command line the reader cannot use, 1 for a record
    it cannot read or any other failure, 0 otherwise."""
    try:
        figures = measure(build_parser().parse_args(argv))
    except (ValueError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 2 if isinstance(error, UsageError) else 1
    except Exception as error:
        print(f"error: {type(error).__name__}: {error}", file=sys.stderr)
        return 1

    for name, value in figures.items():
        print(format_figure(name, value))
    return 0
