"""Wall and CPU time of the CI steps."""

import re
import subprocess
from pathlib import Path

TIMED = Path(__file__).resolve().parent.parent / ".ci" / "timed"
LINE = re.compile(r"^time: (.+): wall ([0-9.]+) s \(\d+ min\), CPU ([0-9.]+) s \(\d+ min; user ([0-9.]+) s, system ([0-9.]+) s\), exit (\d+)$", re.M)


def run(*command):
    return subprocess.run([str(TIMED), *command], capture_output=True, text=True)


def test_cpu_of_children_is_counted():
    done = run("busy", "bash", "-c", "python3 -c 'sum(range(3 * 10**6))'")
    found = LINE.search(done.stdout)
    assert done.returncode == 0 and found, done.stdout + done.stderr
    label, wall, cpu, user, system, status = found.groups()
    assert label == "busy" and status == "0"
    assert float(cpu) > 0.02
    assert abs(float(cpu) - float(user) - float(system)) < 0.002


def test_output_passes_and_status_is_kept():
    done = run("failing step", "bash", "-c", "echo out; echo err >&2; exit 3")
    assert done.returncode == 3
    assert done.stdout.startswith("out\n")
    assert done.stderr == "err\n"
    assert LINE.search(done.stdout).group(1) == "failing step"


def test_missing_command_fails():
    assert run("absent", "/nonexistent/command").returncode != 0


def test_usage_without_command_fails():
    assert run("lonely").returncode == 2
