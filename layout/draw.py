import importlib
import os
import sys

import gdstk

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

CELLS = ("caps", "comp", "mixsw")


def main(argv):
    out = argv[1] if len(argv) > 1 else "build/gds"
    names = argv[2:] or list(CELLS)
    os.makedirs(out, exist_ok=True)
    for name in names:
        if name not in CELLS:
            print(f"draw: no cell {name}", file=sys.stderr)
            return 2
        lib = gdstk.Library(unit=1e-6, precision=1e-9)
        top = importlib.import_module(name).draw(lib)
        path = os.path.join(out, f"{name}.gds")
        lib.write_gds(path)
        print(f"{name}: {path}, {len(top.references)} references, {len(top.polygons)} polygons")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
