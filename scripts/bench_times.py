"""Prints each bench's run time in a signoff run folder: for every run (bench, corner, sample), the
time from its deck (or command's header) being written to its log's last write, and each bench's
longest and summed run. Usage: python3 scripts/bench_times.py build/signoff. Exits non-zero when
the folder holds no runs."""
from __future__ import annotations

import sys
from collections import defaultdict
from pathlib import Path


def main(top: str) -> int:
    runs = defaultdict(list)
    for log in sorted(Path(top).glob("*/spec/*/*/run.log")) + sorted(Path(top).glob("*/spec/*/*/command.log")):
        folder = log.parent
        start = folder / ("run.sp" if log.name == "run.log" else "header.spice")
        if not start.exists():
            continue
        runs[(folder.parent.parent.parent.name, folder.parent.name)].append(
            (folder.name, log.stat().st_mtime - start.stat().st_mtime))
    if not runs:
        print(f"bench_times: no runs under {top}")
        return 1
    for (config, bench), items in sorted(runs.items()):
        longest = max(items, key=lambda x: x[1])
        total = sum(t for _, t in items)
        print(f"{config} {bench}: {len(items)} runs, longest {longest[1]:.0f} s ({longest[0]}), sum {total:.0f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1] if len(sys.argv) > 1 else "build/signoff"))
