"""Runs one of the project's scripts as the benches do and reads the
name = value lines it prints."""
import subprocess
import sys


def run_script(script, *arguments):
    return subprocess.run([sys.executable, str(script), *map(str, arguments)],
                          capture_output=True, text=True, check=False)


def figures(stdout):
    return {name.strip(): float(value) for name, value in
            (line.split("=") for line in stdout.splitlines() if "=" in line)}
