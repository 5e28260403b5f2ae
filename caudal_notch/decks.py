import argparse
import re
import sys
from pathlib import Path

TOP = Path("cells/caudal_notch.spice")
SWITCH_TOP = Path("benches/switch_top.spice")

# the tank and trap coils, which the switch bench opens so each switch stands alone between its nets
OPENED_COILS = ("spiral_l1", "spiral_l2", "spiral_l3")
OPENED_RESISTANCE = "1meg"


class DeckError(Exception):
    pass


def param_assignments(deck):
    # every name = value of the deck's .param lines, in order, names in lower case
    for line in Path(deck).read_text().splitlines():
        if line.lower().startswith(".param"):
            for name, value in re.findall(r"(\w+)\s*=\s*(\S+)", line[len(".param"):]):
                yield name.lower(), value


def switch_top(top_text, cells_folder="../cells"):
    """The top cell with each tank and trap coil replaced by a DC return, for the switch bench."""
    lines = [f"* written by python3 -m caudal_notch.decks switch-top from {TOP}: the top cell with",
             f"* the coils of the tank and the trap opened, each left as a {OPENED_RESISTANCE} dc return"]
    opened = []
    for line in top_text.splitlines():
        words = line.split()
        if words and words[0].lower() == ".include":
            line = f".include {cells_folder}/{words[1]}"
        elif words and words[0][0].lower() == "x" and len(words) > 4 and words[4].lower() in OPENED_COILS:
            opened.append(words[0])
            line = f"r{words[0][1:]} {words[1]} {words[2]} {OPENED_RESISTANCE}"
        lines.append(line)
    if len(opened) != 2 * len(OPENED_COILS):
        raise DeckError(f"{TOP}: expected two instances of each of {', '.join(OPENED_COILS)}, found {', '.join(opened) or 'none'}")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m caudal_notch.decks")
    parser.add_argument("what", choices=["switch-top"])
    parser.add_argument("--top", default=str(TOP))
    parser.add_argument("--out", default=str(SWITCH_TOP))
    args = parser.parse_args(argv)
    try:
        text = switch_top(Path(args.top).read_text())
    except (OSError, DeckError) as error:
        print(f"decks: {error}", file=sys.stderr)
        return 1
    Path(args.out).write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
