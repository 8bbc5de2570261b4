#!/usr/bin/env python3
"""Progress of a sign-off run"""

import argparse
import os
import sys
import time


def started_runs(folder):
    """The BENCH/WHERE run folders that exist under a spec folder, sorted."""
    if not os.path.isdir(folder):
        return []
    found = []
    for bench in sorted(os.listdir(folder)):
        bench_folder = os.path.join(folder, bench)
        if not os.path.isdir(bench_folder):
            continue
        for where in sorted(os.listdir(bench_folder)):
            if os.path.isdir(os.path.join(bench_folder, where)):
                found.append(f"{bench} {where}")
    return found


def running(pid):
    try:
        os.kill(pid, 0)
    except ProcessLookupError:
        return False
    except PermissionError:
        return True
    return True


def watch(folder, pid, interval, clock=time.monotonic, sleep=time.sleep, out=sys.stdout):
    """Print one line for each run folder that appears, until the process pid ends."""
    seen = set()
    start = clock()
    while True:
        alive = running(pid)
        for run in started_runs(folder):
            if run not in seen:
                seen.add(run)
                bench, where = run.split(" ", 1)
                print(f"  {clock() - start:6.0f} s  {bench} at {where}", file=out, flush=True)
        if not alive:
            return len(seen)
        sleep(interval)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", help="the run's spec folder, for example build/signoff/lfwake/spec")
    parser.add_argument("pid", type=int, help="the sign-off process to follow")
    parser.add_argument("--interval", type=float, default=5.0)
    options = parser.parse_args(argv)
    watch(options.folder, options.pid, options.interval)
    return 0


if __name__ == "__main__":
    sys.exit(main())
