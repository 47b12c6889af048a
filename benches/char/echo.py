# Echoed command runs

import subprocess


def run_echoed(command, cwd):
    """Run a command, echo its output indented as it comes, return stdout, stderr and exit."""
    print("running: " + " ".join(command), flush=True)
    process = subprocess.Popen(command, cwd=cwd, stdout=subprocess.PIPE, stderr=subprocess.PIPE, text=True)
    stdout = []
    for line in process.stdout:
        print("  " + line, end="", flush=True)
        stdout.append(line)
    stderr = process.stderr.read()
    return "".join(stdout), stderr, process.wait()
