"""Record the code generator's block parameters from a blockparams run."""

import re
import sys
from pathlib import Path

from .codes import PARAMS

NAMES = ("g_load_ratio", "c_a_ratio", "g_unit", "c_bb64", "c_a", "trim_code")


def parse(text):
    found = {}
    for name in NAMES:
        values = re.findall(rf"(?m)\b{name}\s*=\s*([-+0-9.eE]+)\s*$", text)
        if not values:
            raise ValueError(f"the run printed no {name}")
        found[name] = float(values[-1])
    if not 10 < found["g_load_ratio"] < 40 or not 0 < found["c_a_ratio"] < 1e-3:
        raise ValueError(f"implausible block parameters {found}")
    return found


def render(found, source):
    lines = [f"# Written by python3 -m colqdac.blockparams from {source}; do not edit.",
             "# Replica of the BB node at the searched trim, .ac at 1 MHz, schematic.",
             f'source = "{source}"']
    lines += [f"{name} = {found[name]:.6g}" for name in NAMES]
    return "\n".join(lines) + "\n"


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1:
        print("usage: python3 -m colqdac.blockparams LOG", file=sys.stderr)
        return 2
    try:
        found = parse(Path(argv[0]).read_text())
    except (OSError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    PARAMS.write_text(render(found, "signoff sim signoff/colqdac.toml blockparams --corner tt"))
    print(f"wrote {PARAMS}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
