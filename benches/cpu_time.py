# ============================================================================
# cpu_time.py  -  prints the CPU time of the calling ngspice
# ============================================================================
# ngspice prints its own analysis time only as text on stderr, so a deck calls
# this through its shell command, and the ngspice above it is found in /proc.

import os
import sys


def stat(pid: int) -> list[str]:
    with open(f"/proc/{pid}/stat") as handle:
        text = handle.read()
    # the command name may hold spaces, so split after its closing parenthesis
    name_end = text.rindex(")")
    return [text[text.index("(") + 1:name_end]] + text[name_end + 2:].split()


def main() -> int:
    pid = os.getppid()
    for _ in range(4):
        fields = stat(pid)
        if fields[0] == "ngspice":
            ticks = int(fields[12]) + int(fields[13])
            print(f"cpu_s = {ticks / os.sysconf('SC_CLK_TCK'):.2f}")
            return 0
        pid = int(fields[2])
    print("error: no ngspice above this process", file=sys.stderr)
    return 1


if __name__ == "__main__":
    sys.exit(main())
