import re
import subprocess
import sys
from pathlib import Path

SCRIPT = Path(__file__).resolve().parent.parent / "jessdm" / "cputime.py"


def test_prints_the_cpu_time_of_ngspice(tmp_path):
    deck = tmp_path / "run.sp"
    deck.write_text(f"""cpu time of a short run
v1 1 0 sin(0 1 1meg)
r1 1 2 1k
c1 2 0 1n
.control
tran 1n 1m
rusage all
shell {sys.executable} {SCRIPT}
.endc
.end
""")
    run = subprocess.run(["ngspice", "-b", str(deck)], cwd=tmp_path, capture_output=True, text=True, timeout=120)
    cpu = [float(value) for value in re.findall(r"^ngspice_cpu_s = ([0-9.]+)$", run.stdout, re.MULTILINE)]
    analysis = [float(value) for value in re.findall(r"Total analysis time \(seconds\) = ([0-9.]+)", run.stdout)]
    assert len(cpu) == 1 and len(analysis) == 1
    # the process has spent time on the analysis, and one thread spends no more than the elapsed time
    assert 0 < cpu[0] <= 1.2 * analysis[0] + 0.2


def test_fails_without_ngspice_above_it():
    run = subprocess.run([sys.executable, str(SCRIPT)], capture_output=True, text=True, timeout=60)
    assert run.returncode == 1
    assert "no ngspice process" in run.stderr
    assert "ngspice_cpu_s" not in run.stdout
