"""Draw the layout blocks into GDS files: python3 layout/core.py OUTDIR [BLOCK ...]."""

import importlib
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

BLOCKS = ("qdac_array", "cbb_bank", "qdac_driver")


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if not argv or any(name not in BLOCKS for name in argv[1:]):
        print(f"usage: python3 layout/core.py OUTDIR [{' | '.join(BLOCKS)} ...]", file=sys.stderr)
        return 2
    out = Path(argv[0])
    out.mkdir(parents=True, exist_ok=True)
    for name in argv[1:] or BLOCKS:
        layout = importlib.import_module(name).draw()
        path = out / f"{name}.gds"
        layout.write(str(path))
        print(f"wrote {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
