#!/usr/bin/env python3
"""Read lane: the transistor lane with the strobe launched edge-aligned with the data."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches import lane  # noqa: E402

if __name__ == "__main__":
    lane.run("read")
