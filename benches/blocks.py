#!/usr/bin/env python3
"""Gayqo benches called by signoff: python3 benches/blocks.py BENCH runs main() of benches/BENCH.py."""

import importlib
import os
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))

# In a sign-off run the loop bench's chain of transistor runs is the longest, and the mode, dac and logic
# benches queue one after another behind it for the last free slot, so these take the CPU first, and every
# other bench, with its ngspice and Icarus runs, after them (make test starts the flow, the other long
# chain, at the default priority). The figures do not depend on it: each run is one thread on its own folder.
NICE = {"loop": 0, "mode": 0, "dac": 0, "logic": 0}
NICE_DEFAULT = 5

if __name__ == "__main__":
    if len(sys.argv) != 2 or not (HERE / f"{sys.argv[1]}.py").is_file() or sys.argv[1] == "blocks":
        raise SystemExit("usage: blocks.py BENCH, where benches/BENCH.py has a main()")
    os.nice(NICE.get(sys.argv[1], NICE_DEFAULT))
    bench = importlib.import_module(sys.argv[1])
    if not hasattr(bench, "main"):
        raise SystemExit(f"blocks: benches/{sys.argv[1]}.py has no main()")
    bench.main()
