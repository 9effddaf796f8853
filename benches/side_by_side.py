"""ngspice sessions run side by side, each a single-threaded process of its own."""
import subprocess
from pathlib import Path


def run_sessions(sessions, check):
    """Runs each (folder, deck, log) as `ngspice -b deck` in folder, its output going to log.

    check(folder, deck, returncode, output) raises when a session failed; the sessions still
    running are then stopped. Returns the outputs in the order of the sessions.
    """
    processes = []
    try:
        for folder, deck, log in sessions:
            with open(log, "w") as output:
                process = subprocess.Popen(["ngspice", "-b", deck], cwd=folder, stdout=output,
                                           stderr=subprocess.STDOUT)
            processes.append((folder, deck, log, process))
        outputs = []
        for folder, deck, log, process in processes:
            code = process.wait()
            output = Path(log).read_text()
            check(folder, deck, code, output)
            outputs.append(output)
        return outputs
    finally:
        for *_, process in processes:
            if process.poll() is None:
                process.kill()
                process.wait()
