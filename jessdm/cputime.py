"""Print the CPU time of the ngspice process that runs this script.

A deck calls it after its analyses with ``shell python3 $ROOT/jessdm/cputime.py``:
ngspice's own 'Total analysis time' is elapsed time in this build, so it grows with
the machine's load, while the user and system time of the process do not.
The script climbs from its parent (the shell that ngspice started) to the
nearest process named ngspice and prints ``ngspice_cpu_s = SECONDS``, its user
plus system time; with no ngspice above it, it says so and exits with 1.
"""
import os
import sys

# how far up the process tree ngspice may sit: the shell, then ngspice
LEVELS = 3


def stat(pid):
    """Name, parent id, user and system clock ticks of a process, from /proc."""
    with open(f"/proc/{pid}/stat") as f:
        text = f.read()
    name = text[text.index("(") + 1:text.rindex(")")]
    fields = text[text.rindex(")") + 2:].split()
    # fields from the state on: state 0, ppid 1, ..., utime 11, stime 12
    return name, int(fields[1]), int(fields[11]), int(fields[12])


def main():
    pid = os.getppid()
    for _ in range(LEVELS):
        name, parent, user, system = stat(pid)
        if name == "ngspice":
            print(f"ngspice_cpu_s = {(user + system) / os.sysconf('SC_CLK_TCK'):.2f}")
            return 0
        pid = parent
    print("cputime: no ngspice process above this script", file=sys.stderr)
    return 1


if __name__ == "__main__":
    sys.exit(main())
