#!/usr/bin/env python3
"""Gayqo benches called by signoff: python3 benches/blocks.py BENCH runs main() of benches/BENCH.py."""

import importlib
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))

if __name__ == "__main__":
    if len(sys.argv) != 2 or not (HERE / f"{sys.argv[1]}.py").is_file() or sys.argv[1] == "blocks":
        raise SystemExit("usage: blocks.py BENCH, where benches/BENCH.py has a main()")
    bench = importlib.import_module(sys.argv[1])
    if not hasattr(bench, "main"):
        raise SystemExit(f"blocks: benches/{sys.argv[1]}.py has no main()")
    bench.main()
