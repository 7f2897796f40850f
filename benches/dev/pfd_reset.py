#!/usr/bin/env python3
"""Detector reset pulse width, true/complement skew and supply at the four corners, loaded by the pump."""

import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import pfd_cp_pulsed as bench  # noqa: E402

CORNERS = ["tt", "ss_hot", "ff_cold", "ff_hot"]


def main():
    with ThreadPoolExecutor(4) as pool:
        rows = list(pool.map(lambda corner: bench.run_case(corner, 0.35, 0.0), CORNERS))
    for row in rows:
        # with edges equal in time, both outputs pulse for the reset time alone
        print(f"{row['corner']:8s} reset pulse up {row['up_ps']:5.1f} ps  dn {row['dn_ps']:5.1f} ps  "
              f"skew {row['skew_ps']:4.1f} ps  detector {row['pfd_uW']:.1f} uW at 250 MHz")
    return 0


if __name__ == "__main__":
    sys.exit(main())
