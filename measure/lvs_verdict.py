# ==============================================================================
# lvs_verdict.py  Final verdict of a netgen LVS report
# ==============================================================================

import argparse
import re
import sys
from pathlib import Path

MARKER = "Final result:"
UNIQUE = "Circuits match uniquely."
PROPERTY_ERRORS = "Property errors were found."
PROPERTY_CELLS = "The following cells had property errors:"


def verdict_lines(text):
    """Return the lines that follow netgen's one 'Final result:' line."""
    lines = [line.strip() for line in text.splitlines()]
    starts = [index for index, line in enumerate(lines) if line.startswith(MARKER)]
    if len(starts) != 1:
        raise ValueError(f"expected one '{MARKER}' line, found {len(starts)}")

    # netgen writes the first verdict on the marker's own line
    first = lines[starts[0]][len(MARKER):].strip()
    verdict = [line for line in [first] + lines[starts[0] + 1:] if line]
    if not verdict:
        raise ValueError(f"nothing after '{MARKER}'")
    return verdict


def unique_match(verdict):
    """True for a unique match, alone or with a list of property errors."""
    if verdict == [UNIQUE]:
        return True
    head, cells = verdict[:3], verdict[3:]
    return (head == [UNIQUE, PROPERTY_ERRORS, PROPERTY_CELLS] and bool(cells)
            and all(re.fullmatch(r"\S+", cell) for cell in cells))


def main(argv=None):
    parser = argparse.ArgumentParser(description="Judge a netgen LVS report by its final verdict")
    parser.add_argument("report", type=Path)
    args = parser.parse_args(argv)

    try:
        verdict = verdict_lines(args.report.read_text())
    except (OSError, UnicodeDecodeError, ValueError) as error:
        print(f"{args.report}: no verdict, {error}", file=sys.stderr)
        return 1

    for line in verdict:
        print(f"    {line}")
    if unique_match(verdict):
        print(f"{args.report}: unique match")
        return 0
    print(f"{args.report}: no unique match", file=sys.stderr)
    return 1


if __name__ == "__main__":
    sys.exit(main())
