"""Print the CPU time of the ngspice process that runs this script.

A deck calls it after its analyses with ``shell python3 $ROOT/jessdm/cputime.py``:
ngspice's own 'Total analysis time' is elapsed time in this build, so it grows with
the machine's load, while the user and system time of the process do not.
ngspice runs the line through a shell, so ngspice is the script's parent or,
where the shell stays between them, its grandparent. The script prints
``ngspice_cpu_s = SECONDS``, the user plus system time of that process; with
no ngspice there, it says so and exits with 1.
"""
import os
import sys

# the parent, then the grandparent through the shell that ran the line
LEVELS = 2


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
