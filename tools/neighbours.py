import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from kawddr.prbs import PERIOD, prbs7  # noqa: E402

NEIGHBOURS = ROOT / "spice" / "neighbours.sp"
BITS = 3 * PERIOD


def time(bit, factor, edge, start):
    offset = f"{factor:+g}*{edge}" if factor else ""
    return f"{{({bit}-offset)*ui+{start}{offset}}}"


def pattern_points(start, edge):
    """PRBS7 levels with linear edges of `edge` centred on the bit boundaries."""
    level = ["vddq" if bit else "0" for bit in prbs7(BITS)]
    points = [(time(-1, 0, edge, start), level[0])]
    for bit in range(1, BITS):
        if level[bit] != level[bit - 1]:
            points += [(time(bit, -0.5, edge, start), level[bit - 1]), (time(bit, 0.5, edge, start), level[bit])]
    # a pwl function extends its last segment, so the pattern ends on a flat one
    return points + [(time(BITS + 1, 0, edge, start), level[-1])]


def function(points, per_line):
    """The points as a pwl function of time in a behavioural source, which sets no breakpoints."""
    pairs = [f"{moment}, {{{level}}}" for moment, level in points]
    lines = [", ".join(pairs[index:index + per_line]) for index in range(0, len(pairs), per_line)]
    lines[0] = "V=pwl(time, " + lines[0]
    return [f"+ {line}," for line in lines[:-1]] + [f"+ {lines[-1]})"]


SOURCES = {
    "Bdata": lambda: function(pattern_points("start", "edge"), 3),
    "Bdram": lambda: function(pattern_points("read_start", "dram_edge"), 3),
}


# Only the continuation lines of the named sources are rewritten. Everything else in the file is hand-maintained.
def rewrite(text):
    lines = text.splitlines()
    out = []
    index = 0
    while index < len(lines):
        line = lines[index]
        out.append(line)
        index += 1
        name = line.split(" ", 1)[0]
        if name in SOURCES:
            while index < len(lines) and lines[index].startswith("+"):
                index += 1
            out += SOURCES[name]()
    return "\n".join(out) + "\n"


if __name__ == "__main__":
    target = Path(sys.argv[1]) if len(sys.argv) > 1 else NEIGHBOURS
    target.write_text(rewrite(NEIGHBOURS.read_text()))
