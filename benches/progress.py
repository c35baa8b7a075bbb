# =============================================================================
# progress.py: simulated time of running benches, once a minute
# =============================================================================

import os
import sys
import time
from pathlib import Path

PERIOD = 60


def alive(pid):
    try:
        os.kill(pid, 0)
    except ProcessLookupError:
        return False
    return True


def latest(folder):
    """(run name, simulated seconds) of the most recently updated run below `folder`."""
    found = sorted(Path(folder).rglob("*.progress"), key=lambda p: p.stat().st_mtime)
    if not found:
        return None
    newest = found[-1]
    try:
        return newest.stem, float(newest.read_text().split()[0])
    except (IndexError, ValueError, OSError):
        return newest.stem, float("nan")


def main(args):
    if len(args) < 2 or len(args) % 2:
        sys.exit("usage: progress.py FOLDER PID [FOLDER PID ...]")
    watched = [(Path(args[k]), int(args[k + 1])) for k in range(0, len(args), 2)]
    while any(alive(pid) for _, pid in watched):
        for _ in range(PERIOD):
            if not any(alive(pid) for _, pid in watched):
                return
            time.sleep(1)
        stamp = time.strftime("%H:%M:%S")
        for folder, pid in watched:
            state = latest(folder) if alive(pid) else None
            if not alive(pid):
                print(f"{stamp} {folder.name}: finished", flush=True)
            elif state is None:
                print(f"{stamp} {folder.name}: preparing", flush=True)
            else:
                print(f"{stamp} {folder.name}: {state[0]} at {state[1] * 1e9:.1f} ns simulated", flush=True)


if __name__ == "__main__":
    main(sys.argv[1:])
