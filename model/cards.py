"""Print fitted model cards side by side: `python3 -m model.cards CARD...`."""
import sys
from pathlib import Path

from .fit import CARD_ORDER, read_card
from .tank import FitError


def main(argv=None):
    paths = sys.argv[1:] if argv is None else argv
    if not paths:
        print("usage: python3 -m model.cards CARD...", file=sys.stderr)
        return 2
    try:
        cards = [read_card(p) for p in paths]
    except FitError as exc:
        print(f"model.cards: {exc}", file=sys.stderr)
        return 1
    names = [Path(p).stem for p in paths]
    width = max(12, *(len(n) for n in names))
    print(f"{'parameter':<10}" + "".join(f"{n:>{width + 2}}" for n in names))
    for k in CARD_ORDER:
        print(f"{k:<10}" + "".join(f"{c[k]:>{width + 2}.5g}" for c in cards))
    return 0


if __name__ == "__main__":
    sys.exit(main())
