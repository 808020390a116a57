"""Progress of a sign-off simulation"""

import os
import sys
import time
from pathlib import Path

POLL_S = 2.0


def running(pid):
    try:
        os.kill(pid, 0)
    except ProcessLookupError:
        return False
    return True


def follow(folder, pid):
    """Print each run's log lines as they are written, until the process ends."""
    folder = Path(folder)
    printed = {}
    while True:
        alive = running(pid)
        for log in sorted(folder.glob("spec/*/*/command.log")):
            lines = log.read_text(errors="replace").splitlines()
            start = printed.get(log, 0)
            for line in lines[start:]:
                print(f"{log.parent.parent.name} {log.parent.name}: {line}", flush=True)
            printed[log] = len(lines)
        if not alive:
            return
        time.sleep(POLL_S)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: python3 -m wadrota.follow RUN_FOLDER PID")
    follow(sys.argv[1], int(sys.argv[2]))
