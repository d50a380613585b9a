# ------------------------------------------------------------------------------
#  figures.py   Figures read from reports and logs, printed for signoff
# ------------------------------------------------------------------------------

import math
import sys
from pathlib import Path


def number(text, where, error):
    """A finite float, or error(...) naming where the text stood."""
    try:
        value = float(text)
    except ValueError:
        raise error(f"{where}: '{text}' is not a number") from None
    if not math.isfinite(value):
        raise error(f"{where}: '{text}' is not finite")
    return value


def command(arguments, usage, prefix, error, figures):
    """Read the files named in arguments, print 'name = value' for each pair that
    figures(*texts) gives, and return the exit status (2 usage, 1 bad input)."""
    if len(arguments) != len(usage.split()) - 1:
        print(f"usage: {usage}", file=sys.stderr)
        return 2
    try:
        pairs = figures(*(Path(argument).read_text() for argument in arguments))
    except (OSError, error) as problem:
        print(f"{prefix}: {problem}", file=sys.stderr)
        return 1
    for name, value in pairs:
        print(f"{name} = {value}")
    return 0
