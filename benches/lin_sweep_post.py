import os
import sys
from pathlib import Path

import numpy as np

import ibias_tb as tb
import measure

CODES = 64


def read(path):
    """Currents in code order from a sweep that stepped through the codes in Gray order."""
    if not path.is_file():
        raise measure.MeasureError(f"{path} was not written")
    table = np.loadtxt(path, ndmin=2)
    steps = np.arange(CODES)
    if table.shape != (CODES, 2) or not np.allclose(table[:, 0], steps):
        raise measure.MeasureError(f"{path} does not hold one current for each of steps 0 to {CODES - 1}")
    currents = np.empty(CODES)
    currents[steps ^ (steps >> 1)] = table[:, 1]
    return currents


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        for name in ("low", "high"):
            result = measure.dnl_inl(read(folder / f"lin_{name}.txt"))
            if abs(result.lsb / tb.LSB[name] - 1) > tb.UNTRIMMED_TOLERANCE:
                raise measure.MeasureError(f"{name} range LSB {result.lsb * 1e6:.4g} uA is not near "
                                           f"{tb.LSB[name] * 1e6:g} uA; the circuit is not alive")
            print(f"lsb_{name}_ua = {result.lsb * 1e6:.6g}")
            print(f"dnl_{name}_lsb = {result.dnl_max:.6g}")
            print(f"inl_{name}_lsb = {result.inl_max:.6g}")
    except (measure.MeasureError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
