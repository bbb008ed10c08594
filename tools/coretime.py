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
        if log.exists():
            if not start.exists():
                raise ValueError(f"{folder} has {name} but no {name}.cmd")
            seconds = log.stat().st_mtime - start.stat().st_mtime
            if seconds < 0:
                raise ValueError(f"{folder}: {name} is older than its command line")
            return seconds
    raise ValueError(f"{folder} has no log")


def tally(root):
    """Bench folder -> (seconds, runs, longest run's seconds, longest run's folder)."""
    benches = {}
    logs = sorted(set(root.rglob("run.log")) | set(root.rglob("command.log")))
    for log in logs:
        folder = log.parent
        seconds = run_seconds(folder)
        parts = folder.relative_to(root).parts
        # spec/BENCH/RUN, or a fault's own tree faults/NAME/.../BENCH/RUN
        key = "/".join(parts[:-1])
        total, count, longest, slowest = benches.get(key, (0.0, 0, -1.0, ""))
        if seconds > longest:
            longest, slowest = seconds, parts[-1]
        benches[key] = (total + seconds, count + 1, longest, slowest)
    if not benches:
        raise ValueError(f"no runs under {root}")
    return benches


def main():
    if len(sys.argv) != 2:
        sys.exit("usage: coretime.py build/signoff/NAME")
    try:
        benches = tally(Path(sys.argv[1]))
    except ValueError as error:
        sys.exit(f"coretime: {error}")

    print("| Bench | Runs | Core-minutes | Longest run (s) | Longest |")
    print("| --- | --- | --- | --- | --- |")
    for key, (total, count, longest, slowest) in sorted(benches.items(), key=lambda item: -item[1][0]):
        print(f"| {key} | {count} | {total / 60:.1f} | {longest:.0f} | {slowest} |")
    whole = sum(v[0] for v in benches.values())
    runs = sum(v[1] for v in benches.values())
    print(f"| all | {runs} | {whole / 60:.1f} | {max(v[2] for v in benches.values()):.0f} | |")


if __name__ == "__main__":
    main()
