import os
import re
import sys
from pathlib import Path

import ibias_tb as tb

INTENDED = re.compile(r"^intended_(\w+)_ua\s*=\s*(\S+)", re.M)


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        temp = float(os.environ["SIGNOFF_TEMP"])
        log = (folder / "run.log").read_text()
        found = {name: float(value) for name, value in INTENDED.findall(log)}
        if set(found) != set(tb.LOOPS):
            raise tb.BenchError(f"run.log holds intended currents for {sorted(found)}, "
                                f"not for every loop ({sorted(tb.LOOPS)})")
        tb.check_loops({f"loop_{name}_ua": [value] for name, value in found.items()}, temp,
                       "startup, intended operating point")
    except (KeyError, ValueError, OSError, tb.BenchError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
