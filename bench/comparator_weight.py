# Comparator trip point and feed-forward weight

import os
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from model import spice  # noqa: E402
from model.spice import BenchError  # noqa: E402


def main():
    try:
        env = spice.environment()
        offset, weight = spice.comparator(env, env["SIGNOFF_HEADER"])
    except (BenchError, ValueError, OSError) as error:
        print(f"comparator_weight: {error}", file=sys.stderr)
        return 1
    print(f"offset_mv = {1e3 * offset:.6g}")
    print(f"k = {weight:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
