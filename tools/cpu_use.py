#!/usr/bin/env python3
"""CPU time of every process of a CI run, attributed to the signoff run folder that it worked in.

`cpu_use.py record FILE --root PID` samples /proc once a second until it is stopped, keeping the last
CPU time seen for each descendant of PID with its run folder. `cpu_use.py table FILE --total MINUTES` prints the CPU
seconds of each bench and corner, the other groups, and what no sample saw, against the total.
"""

import argparse
import json
import os
import re
import signal
import sys
import time
from collections import defaultdict
from pathlib import Path

TICKS = os.sysconf("SC_CLK_TCK")
# build/signoff/CONFIG/spec/BENCH/CORNER..., or build/signoff/CONFIG/CHECK/...
SIGNOFF_PATH = re.compile(r"build/signoff/([^/\s]+)/(?:spec/([^/\s]+)/([^/\s]+)|([^/\s]+))")


class UseError(RuntimeError):
    """A record that can't give the table."""


def stat_fields(stat):
    """Fields of a /proc stat text after the command name, which may itself hold spaces and brackets;
    fields[0] is the state."""
    return stat[stat.rindex(")") + 2:].split()


def process_cpu(stat):
    """User and system seconds of one process from the text of its /proc stat file."""
    fields = stat_fields(stat)
    return (int(fields[11]) + int(fields[12])) / TICKS


def place(text):
    """(config, group, corner) of the first signoff run folder named in a text, or None."""
    found = SIGNOFF_PATH.search(text)
    if not found:
        return None
    config, bench, corner, check = found.groups()
    if bench:
        # mismatch samples of a corner add up under that corner
        return config, bench, re.sub(r"_sample_\d+$", "", corner)
    return config, check, ""


def where(pid):
    """The run folder of a process, from its environment, its arguments or its working folder."""
    base = Path("/proc") / str(pid)
    environment = (base / "environ").read_bytes().split(b"\0")
    texts = [entry.decode(errors="replace")[len("SIGNOFF_DIR="):] for entry in environment
             if entry.startswith(b"SIGNOFF_DIR=")]
    texts.append((base / "cmdline").read_bytes().replace(b"\0", b" ").decode(errors="replace"))
    texts.append(os.readlink(base / "cwd"))
    for text in texts:
        found = place(text)
        if found:
            return found
    command = texts[-2]
    if "signoff.cli" in command:
        return "", "signoff's own process", ""
    return "", (base / "comm").read_text().strip(), ""


def parent(pid):
    return int(stat_fields(Path("/proc", str(pid), "stat").read_text())[1])


def descends(pid, root):
    for _ in range(64):
        if pid == root:
            return True
        if pid <= 1:
            return False
        pid = parent(pid)
    return False


def sample(seen, others, root):
    """Updates seen with the descendants of root; others keeps the processes found not to be one,
    since a process keeps its ancestry."""
    for entry in os.scandir("/proc"):
        if not entry.name.isdigit():
            continue
        try:
            stat = Path(entry.path, "stat").read_text()
            # a pid and its start time name one process
            key = f"{entry.name}:{stat_fields(stat)[19]}"
            if key in others:
                continue
            if key not in seen and not descends(int(entry.name), root):
                others.add(key)
                continue
            cpu = process_cpu(stat)
            if key not in seen:
                seen[key] = {"where": where(entry.name), "cpu": cpu}
            seen[key]["cpu"] = cpu
        except (OSError, ValueError, IndexError):
            continue


def record(path, root):
    seen, others = {}, set()
    stop = []
    signal.signal(signal.SIGTERM, lambda *_: stop.append(True))
    signal.signal(signal.SIGINT, lambda *_: stop.append(True))
    own = f"{os.getpid()}:"
    while not stop:
        sample(seen, others, root)
        time.sleep(1.0)
    sample(seen, others, root)
    processes = [value for key, value in seen.items() if not key.startswith(own)]
    Path(path).write_text(json.dumps(processes))


def groups(processes):
    """CPU seconds by (config, group, corner)."""
    totals = defaultdict(float)
    for process in processes:
        try:
            config, group, corner = process["where"]
            totals[(config, group, corner)] += float(process["cpu"])
        except (KeyError, TypeError, ValueError):
            raise UseError(f"a process record is garbled: {process!r}") from None
    return totals


def table(path, total_minutes):
    try:
        processes = json.loads(Path(path).read_text())
    except (OSError, ValueError) as error:
        raise UseError(f"{path}: {error}") from None
    if not processes:
        raise UseError(f"{path} holds no process")
    totals = groups(processes)
    corners = sorted({corner for (config, _, corner) in totals if config and corner})
    benches = sorted({(config, group) for (config, group, corner) in totals if config and corner})
    print("| run | " + " | ".join(corners) + " | all corners |")
    print("|---|" + "---|" * (len(corners) + 1))
    counted = 0.0
    for config, bench in benches:
        values = [totals.get((config, bench, corner), 0.0) for corner in corners]
        counted += sum(values)
        print(f"| {config} {bench} | " + " | ".join(f"{value:.0f}" for value in values) + f" | {sum(values):.0f} |")
    others = defaultdict(float)
    for (config, group, corner), value in totals.items():
        if not (config and corner):
            others[f"{config} {group}".strip()] += value
    for name, value in sorted(others.items(), key=lambda item: -item[1]):
        counted += value
        print(f"| {name} | " + " | ".join("" for _ in corners) + f" | {value:.0f} |")
    if total_minutes is not None:
        rest = total_minutes * 60 - counted
        print(f"| not seen by a sample (processes under a second, and the sampler's own) | "
              + " | ".join("" for _ in corners) + f" | {rest:.0f} |")
        print(f"| total | " + " | ".join("" for _ in corners) + f" | {total_minutes * 60:.0f} |")


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("action", choices=["record", "table"])
    parser.add_argument("file")
    parser.add_argument("--root", type=int, help="the process whose descendants are recorded")
    parser.add_argument("--total", type=float, help="CPU-minutes of the whole run")
    args = parser.parse_args(argv)
    try:
        if args.action == "record":
            if args.root is None:
                raise UseError("record needs --root")
            record(args.file, args.root)
        else:
            table(args.file, args.total)
    except UseError as error:
        print(f"cpu_use: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
