"""make bwcheck's comparison: the baseband fall from 3 to 12 MHz IF with the LO running
(bw_tran) against the same fall in bw's .ac with the switches frozen in state 0.

python3 -m felhr.bwcheck build/bwcheck prints both falls for each corner and path and
exits 1 when a run is missing or the two differ by more than 0.5 dB.
"""

import math
import sys
from pathlib import Path

import numpy as np

from .dft import DataError, read_wrdata
from .post import BW_TRAN, PATHS, bw_tran

AGREE_DB = 0.5


def ac_fall(folder):
    """Per path, the .ac level at the lower IF less that at the higher, in dB."""
    data = read_wrdata(folder / "bw.dat", ["frequency", "vi", "vq"])
    frequency = np.log10(data["frequency"].real)
    low, high = (tone - BW_TRAN["f_lo"] for tone in BW_TRAN["tones"])
    falls = []
    for path in PATHS:
        level = 20 * np.log10(np.abs(data[f"v{path}"]))
        falls.append(float(np.interp(math.log10(low), frequency, level) - np.interp(math.log10(high), frequency, level)))
    return falls


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    folder = Path(argv[0] if argv else "build/bwcheck") / "spec"
    corners = sorted(path.name for path in (folder / "bw_tran").glob("*"))
    status = 0 if corners else 1
    if not corners:
        print(f"no bw_tran runs under {folder}")
    for corner in corners:
        try:
            tran = {name: value for name, value in zip(("i", "q"), [v for n, v in bw_tran(folder / "bw_tran" / corner) if n == "tran_fall_db"])}
            ac = dict(zip(PATHS, ac_fall(folder / "bw" / corner)))
        except (DataError, OSError) as error:
            print(f"{corner}: no value ({error})")
            status = 1
            continue
        for path in PATHS:
            verdict = "agree" if abs(tran[path] - ac[path]) <= AGREE_DB else "DIFFER"
            if verdict != "agree":
                status = 1
            print(f"{corner} {path}: fall from 3 to 12 MHz IF {tran[path]:.2f} dB with the LO running, "
                  f"{ac[path]:.2f} dB in .ac state 0 ({verdict} within {AGREE_DB} dB)")
    return status


if __name__ == "__main__":
    sys.exit(main())
