#!/usr/bin/env python3
"""Ganlet whole-macro run cost"""

import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "python"))
from ganlet.cost import CostError, deck_cost  # noqa: E402


def main():
    try:
        cost = deck_cost(os.path.join(os.environ.get("SIGNOFF_DIR", "."), "run.log"))
        lines = cost.figures(cycles=False)
    except (OSError, CostError) as error:
        print(f"cost_post: {error}", file=sys.stderr)
        return 1
    print(f"cost_post: {cost.cycles:.2f} cycles, {cost.timepoints} timepoints, {cost.iterations} iterations")
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
