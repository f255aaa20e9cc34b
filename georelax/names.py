import re
import sys
import tomllib
from pathlib import Path

CELL = re.compile(r"^\s*cell\s+(\S+)", re.MULTILINE)


def names(template_path, characterised=False):
    """Full names of a template's cells; standard library only, so make can call it before the venv.
    With characterised, only the cells that cells/functions.toml describes, so taps are left out."""
    path = Path(template_path)
    data = tomllib.loads(path.read_text())
    root = path.resolve().parent.parent
    described = tomllib.loads((root / "cells" / "functions.toml").read_text()) if characterised else None
    found = []
    for stem in data.get("cells", []):
        match = CELL.search((root / "cells" / f"{stem}.cell").read_text())
        if not match:
            raise SystemExit(f"{stem}.cell has no cell line")
        if described is None or match.group(1) in described:
            found.append(f"{data['library']}__{match.group(1)}")
    return found


if __name__ == "__main__":
    print(" ".join(names(sys.argv[1], "--characterised" in sys.argv[2:])))
