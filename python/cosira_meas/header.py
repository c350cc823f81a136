import re
import shlex

_MISMATCH_LIB = re.compile(r"""^(\s*\.lib\s+(?:"[^"]*"|'[^']*'|\S+)\s+\w+?)_mismatch(?=\s|;|$)""", re.I)


def _lib_sections(line):
    """The section names on a .lib line (all words after the path), or []."""
    words = shlex.split(re.split(r";|\s\$", line, maxsplit=1)[0], posix=True)
    if not words or words[0].lower() != ".lib":
        return []
    return words[2:] if len(words) > 2 else words[1:]


def nominal_header(text):
    """The header with every *_mismatch model section renamed to its nominal section.

    Everything else (seed, temperature, parameters, includes) is left as it is.
    """
    if not isinstance(text, str) or not text.strip():
        raise ValueError("the header is empty")
    lines = text.splitlines(keepends=True)
    if not any(_MISMATCH_LIB.match(line) for line in lines):
        raise ValueError("the header loads no mismatch section")

    nominal = "".join(_MISMATCH_LIB.sub(r"\1", line) for line in lines)

    left = [section for line in nominal.splitlines() for section in _lib_sections(line) if "mismatch" in section.lower()]
    if left:
        raise ValueError(f"mismatch sections remain after renaming: {', '.join(left)}")
    if nominal == text:
        raise ValueError("renaming left the header unchanged")
    return nominal
