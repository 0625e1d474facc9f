"""What every command-line entry point shares: bad input fails in one clear line, before any
simulation, drawing or writing.

* :class:`ArgumentParser` prints a usage error as one line (``prog: error: ...``, exit 2),
  without the usage dump;
* ``--kit`` takes :func:`kit` (the kit's folder under kits/ must exist) or
  :func:`installed_kit` (its process kit under $PDK_ROOT too: every entry point that
  simulates, signs off or draws for sign-off); both are checked while the arguments are read;
* :func:`need` checks the tools an entry point runs (ngspice, magic, ...) before its work;
* :func:`run` runs a ``main(argv)``: an :class:`InputError` or a kit error raised before the
  work starts is printed as one line (exit 2).
"""
from __future__ import annotations

import argparse
import sys

from .kit import KitError
from .kit import load as load_kit


class InputError(ValueError):
    """Input an entry point cannot use (a value, a condition, a missing file or tool)."""


class ArgumentParser(argparse.ArgumentParser):
    def error(self, message):                     # one line, no usage dump
        self.exit(2, f"{self.prog}: error: {message}\n")


def kit(name: str) -> str:
    """--kit: a kit the project has (kits/<name>/kit.yaml)."""
    try:
        load_kit(name)
    except KitError as e:
        raise argparse.ArgumentTypeError(str(e)) from None
    return name


def installed_kit(name: str) -> str:
    """--kit: a kit the project has, its process kit installed ($PDK_ROOT/<pdk>)."""
    try:
        load_kit(name).pdk_path
    except KitError as e:
        raise argparse.ArgumentTypeError(str(e)) from None
    return name


def need(*tools: str) -> None:
    """InputError unless every tool is on PATH (before any work: one line)."""
    import shutil
    miss = [t for t in tools if not shutil.which(t)]
    if miss:
        raise InputError(f"{', '.join(miss)} not found on PATH (install {', '.join(miss)} "
                         "to run this step)")


def run(main, argv=None) -> int:
    """main(argv)'s exit code; an InputError or a kit error it raises is one line (exit 2)."""
    try:
        rc = main(argv)
    except (InputError, KitError) as e:
        prog = sys.argv[0].rsplit("/", 1)[-1] if sys.argv and sys.argv[0] else "icicle"
        print(f"{prog}: error: {e}", file=sys.stderr)
        return 2
    return int(rc or 0)
