import numpy as np


def ramps(rises, falls, high=1.8, ramp=50e-12):
    """Breakpoints of a 0..high square wave with linear edges centred on the given times."""
    times = np.concatenate([rises, falls])
    going_up = np.concatenate([np.ones(len(rises), bool), np.zeros(len(falls), bool)])
    order = np.argsort(times)
    times, going_up = times[order], going_up[order]
    before = np.where(going_up, 0.0, high)
    corner_t = np.ravel(np.column_stack([times - ramp / 2, times + ramp / 2]))
    corner_v = np.ravel(np.column_stack([before, high - before]))
    return np.concatenate(([0.0], corner_t)), np.concatenate(([before[0]], corner_v))


def waiting_ngspice(tools, fails, pid, says):
    """Writes tools/ngspice, a stand-in that fails when the shell test `fails` holds, once the file
    `pid` exists, and otherwise writes its process number to `pid`, waits for a file 'go' in its
    folder (at most 300 polls of 0.1 s) and prints `says`."""
    tools.mkdir(exist_ok=True)
    script = tools / "ngspice"
    script.write_text(f"#!/bin/sh\nn=0\nif {fails}; then\n"
                      f"  while [ ! -f {pid} ] && [ $n -lt 300 ]; do sleep 0.1; n=$((n+1)); done\n"
                      "  echo 'Error: no such subckt'; exit 1; fi\n"
                      f"echo $$ > {pid}.$$ && mv {pid}.$$ {pid}\n"
                      "while [ ! -f go ] && [ $n -lt 300 ]; do sleep 0.1; n=$((n+1)); done\n"
                      f"echo \"{says}\"\n")
    script.chmod(0o755)
    return script
