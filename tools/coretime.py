#!/usr/bin/env python3
"""Core-minutes of a sign-off run, bench by bench, from its run folders."""
import sys
from pathlib import Path


def run_seconds(folder):
    # A run is one single-threaded process, from its command line written to its log's last
    # line. A command bench's run may start several simulators one after another.
    for name in ("run.log", "command.log"):
        start = folder / f"{name}.cmd"
        log = folder / name
        if start.exists() and log.exists():
            return max(0.0, log.stat().st_mtime - start.stat().st_mtime)
    return None


def main():
    if len(sys.argv) != 2:
        sys.exit("usage: coretime.py build/signoff/NAME")
    root = Path(sys.argv[1])
    benches = {}
    missing = []
    logs = sorted(set(root.rglob("run.log")) | set(root.rglob("command.log")))
    for log in logs:
        folder = log.parent
        seconds = run_seconds(folder)
        if seconds is None:
            missing.append(folder)
            continue
        parts = folder.relative_to(root).parts
        # spec/BENCH/RUN, or a fault's own tree faults/NAME/.../BENCH/RUN
        key = "/".join(parts[:-1])
        total, count, longest, slowest = benches.get(key, (0.0, 0, 0.0, ""))
        if seconds > longest:
            longest, slowest = seconds, parts[-1]
        benches[key] = (total + seconds, count + 1, longest, slowest)
    if not benches:
        sys.exit(f"coretime: no runs under {root}")

    print(f"| Bench | Runs | Core-minutes | Longest run (s) | Longest |")
    print(f"| --- | --- | --- | --- | --- |")
    whole = 0.0
    for key, (total, count, longest, slowest) in sorted(benches.items(), key=lambda item: -item[1][0]):
        whole += total
        print(f"| {key} | {count} | {total / 60:.1f} | {longest:.0f} | {slowest} |")
    print(f"| all | {sum(v[1] for v in benches.values())} | {whole / 60:.1f} | "
          f"{max(v[2] for v in benches.values()):.0f} | |")
    for folder in missing:
        print(f"coretime: {folder} has a log but no command line, not counted", file=sys.stderr)


if __name__ == "__main__":
    main()
