"""Reader for values that ngspice's print command wrote to a file, one 'name = value' a line."""

import math
import re
from pathlib import Path

_LINE = re.compile(r"^\s*(\S+)\s*=\s*(\S+)\s*$")


def read_text(path):
    """A result file's text; a missing or unreadable file is a ValueError."""
    try:
        return Path(path).read_text()
    except FileNotFoundError as error:
        raise ValueError(f"{path} does not exist") from error
    except (OSError, UnicodeDecodeError) as error:
        raise ValueError(f"cannot read {path} ({error})") from error


def read_printed(path, names):
    """The named values of a print file as floats. Every name must be there once, as a finite number."""
    text = read_text(path)

    found = {}
    for number, line in enumerate(text.splitlines(), start=1):
        if not line.strip():
            continue
        match = _LINE.match(line)
        if not match:
            raise ValueError(f"{path} line {number} is not 'name = value': {line.strip()!r}")
        name, token = match[1].lower(), match[2]
        try:
            value = float(token)
        except ValueError:
            raise ValueError(f"{path} line {number}: {name} is not a number ({token!r})") from None
        if not math.isfinite(value):
            raise ValueError(f"{path} line {number}: {name} is not finite")
        if name in found:
            raise ValueError(f"{path} gives {name} twice")
        found[name] = value

    missing = [name for name in names if name.lower() not in found]
    if missing:
        raise ValueError(f"{path} lacks {', '.join(missing)}")
    return {name: found[name.lower()] for name in names}
