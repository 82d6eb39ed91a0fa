"""Runs a post script on a folder and collects the figures it prints."""
import os
import subprocess
import sys

BENCH = os.path.join(os.path.dirname(__file__), "..", "bench")


def run(script, folder, vdd="3.3", vddd="1.2", args=()):
    env = dict(os.environ, SIGNOFF_DIR=str(folder), SIGNOFF_VDD=vdd, SIGNOFF_VDDD=vddd)
    result = subprocess.run([sys.executable, os.path.join(BENCH, script), *args], env=env,
                            capture_output=True, text=True)
    figures = {}
    for line in result.stdout.splitlines():
        name, _, value = line.partition(" = ")
        figures[name] = float(value)
    return result.returncode, figures
