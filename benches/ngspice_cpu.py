import os
import sys
from pathlib import Path

CPU_FILE = "cpu_seconds"


def ngspice_pid(pid):
    """ngspice itself or the first ngspice above pid; the shell that ngspice starts may sit between."""
    for _ in range(4):
        if Path(f"/proc/{pid}/comm").read_text().strip() == "ngspice":
            return pid
        status = Path(f"/proc/{pid}/status").read_text()
        pid = int(next(line.split()[1] for line in status.splitlines() if line.startswith("PPid:")))
    raise LookupError("no ngspice process calls this script")


def cpu_seconds(pid):
    # the fields after the command name start at the state, so utime and stime are 11 and 12
    fields = Path(f"/proc/{pid}/stat").read_text().rsplit(")", 1)[1].split()
    return (int(fields[11]) + int(fields[12])) / os.sysconf("SC_CLK_TCK")


def main():
    try:
        seconds = cpu_seconds(ngspice_pid(os.getppid()))
    except (LookupError, OSError, ValueError, IndexError) as error:
        print(f"error: no CPU time for this run: {error}", file=sys.stderr)
        sys.exit(1)
    Path(CPU_FILE).write_text(f"{seconds:.3f}\n")


if __name__ == "__main__":
    main()
