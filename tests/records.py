import os
import subprocess
import sys


def garble_line(path, index):
    """Spoil one number of a written record, as a truncated or corrupt write would."""
    with open(path) as handle:
        lines = handle.readlines()
    lines[index] = lines[index].replace("e", "x", 1)
    with open(path, "w") as handle:
        handle.writelines(lines)


def run_script(script, arguments, folder):
    """Run a bench's post script on a folder of records, and read back its figures."""
    result = subprocess.run([sys.executable, script, *arguments], env={**os.environ, "SIGNOFF_DIR": str(folder)},
                            capture_output=True, text=True)
    figures = {}
    for line in result.stdout.splitlines():
        name, value = line.split(" = ")
        figures[name] = float(value)
    return result.returncode, figures, result.stderr
