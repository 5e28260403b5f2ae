import re
from pathlib import Path


def param_assignments(deck):
    # every name = value of the deck's .param lines, in order, names in lower case
    for line in Path(deck).read_text().splitlines():
        if line.lower().startswith(".param"):
            for name, value in re.findall(r"(\w+)\s*=\s*(\S+)", line[len(".param"):]):
                yield name.lower(), value
