import re
from typing import NamedTuple

INLINE_COMMENT = re.compile(r"(^|\s)[$;].*")


class NetlistError(ValueError):
    pass


class Line(NamedTuple):
    row: int
    text: str


def logical_lines(text, where="netlist", comments=False):
    """Statements of a SPICE netlist, each with the row of its first physical line.

    Continuation lines (+) are joined to the statement above them, and inline comments (from a
    $ or ; that starts a word) and blank lines are dropped. Case is kept. Full-line comments (*)
    are dropped, or kept whole with comments=True, in which case a continuation right after
    one is an error, because it would continue the comment.
    """
    lines = []
    for row, raw in enumerate(text.splitlines(), 1):
        line = raw.strip()
        if line.startswith("*"):
            if comments:
                lines.append(Line(row, line))
            continue

        line = INLINE_COMMENT.sub("", line).rstrip()
        if not line:
            continue
        if line.startswith("+"):
            if not lines or lines[-1].text.startswith("*"):
                raise NetlistError(f"{where}:{row}: continuation without a line to continue")
            previous = lines[-1]
            lines[-1] = Line(previous.row, f"{previous.text} {line[1:].strip()}".rstrip())
        else:
            lines.append(Line(row, line))
    return lines
