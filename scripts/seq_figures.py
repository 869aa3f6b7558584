"""Read a logic bench's figure from its log."""

import re
import sys


def count_line(lines, name):
    """Return the one count printed as 'name = N', or stop with the reason."""
    values = []
    for line in lines:
        if not re.match(rf"^\s*{name}\b", line):
            continue
        match = re.fullmatch(rf"\s*{name} = (\d+)\s*", line)
        if not match:
            raise SystemExit(f"unreadable line: {line.strip()}")
        values.append(int(match.group(1)))
    if not values:
        raise SystemExit(f"no '{name} = N' line: the bench did not reach its end")
    if len(values) > 1:
        raise SystemExit(f"{len(values)} lines of '{name} = N'")
    return values[0]


def main(argv):
    if len(argv) != 4:
        raise SystemExit("usage: seq_figures.py LOG FIGURE WORK")
    path, figure, work = argv[1:]
    with open(path) as handle:
        lines = handle.read().splitlines()
    value = count_line(lines, figure)
    done = count_line(lines, work)
    if done <= 0:
        raise SystemExit(f"{work} is {done}: the bench checked nothing")
    print(f"{path}: {work} {done}", file=sys.stderr)
    print(f"{figure} = {value}")


if __name__ == "__main__":
    main(sys.argv)
