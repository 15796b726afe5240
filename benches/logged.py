# Logged tool runs for the command benches

import os
import subprocess
import threading
from pathlib import Path


class RunError(Exception):
    pass


def run(command, log, cwd, timeout=300, env=None, echo=None):
    """Run a command into its log, echoing the lines that echo matches as progress."""
    print("running", " ".join(str(part) for part in command[:3]), "..." if len(command) > 3 else "",
          flush=True)
    lines = []
    with open(log, "w") as stream:
        process = subprocess.Popen([str(part) for part in command], cwd=cwd, env=env, text=True,
                                   stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                                   start_new_session=True)

        # Kill the whole group on a time-out, because make and the flow leave children behind
        expired = threading.Event()

        def expire():
            expired.set()
            os.killpg(process.pid, 9)

        timer = threading.Timer(timeout, expire)
        timer.start()
        for line in process.stdout:
            stream.write(line)
            lines.append(line)
            if echo and echo.match(line):
                print("  " + line.rstrip(), flush=True)
        status = process.wait()
        timer.cancel()
    name = Path(str(command[0])).name
    if expired.is_set():
        raise RunError(f"{name} ran past {timeout} s, see {log}")
    if status != 0:
        raise RunError(f"{name} exited with {status}, see {log}\n{''.join(lines[-20:])}")
    return "".join(lines)
