# -----------------------------------------------------------------------------
# command.py    Command-line parsing shared by the readers of holdwell-pair
# -----------------------------------------------------------------------------
# A reader exits 2 on a command line it cannot use and 1 on a record it cannot
# read, so the parser raises UsageError instead of exiting by itself.

import argparse


class UsageError(ValueError):
    """A command line the reader cannot use."""


class Parser(argparse.ArgumentParser):
    """argparse that raises UsageError in place of printing and exiting."""

    def error(self, message):
        raise UsageError(message)
