"""make twotone's check: third-order products that rise 3 dB for each dB of the tones.

python3 -m felhr.twotone build/twotone prints, for each corner and path, the slope of the
products between the two levels and the IIP3 at each level, and exits 1 when a run is
missing or a slope lies outside 3 +- 0.3.
"""

import sys
from pathlib import Path

from .dft import DataError
from .post import PATHS, twotone

SLOPE = (2.7, 3.3)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    folder = Path(argv[0] if argv else "build/twotone") / "spec"
    corners = sorted({path.name for path in (folder / "twotone_low").glob("*")} | {path.name for path in (folder / "twotone_high").glob("*")})
    status = 0 if corners else 1
    if not corners:
        print(f"no two-tone runs under {folder}")
    for corner in corners:
        levels = {}
        for level in ("low", "high"):
            try:
                figures = twotone(folder / f"twotone_{level}" / corner)
            except (DataError, OSError) as error:
                print(f"{corner} {level}: no value ({error})")
                status = 1
                continue
            named = {}
            for name, value in figures:
                named.setdefault(name, []).append(value)
            levels[level] = named
        if len(levels) < 2:
            status = 1
            continue
        step = levels["high"]["tone_dbm"][0] - levels["low"]["tone_dbm"][0]
        for index, path in enumerate(PATHS):
            rise = levels["high"]["im3_out_dbv"][index] - levels["low"]["im3_out_dbv"][index]
            slope = rise / step
            iip3 = [levels[level]["iip3_dbm"][index] for level in ("low", "high")]
            verdict = "ok" if SLOPE[0] <= slope <= SLOPE[1] else "SLOPE OUT OF RANGE"
            if verdict != "ok":
                status = 1
            print(f"{corner} {path}: tones {levels['low']['tone_dbm'][0]:.1f} and {levels['high']['tone_dbm'][0]:.1f} dBm, "
                  f"products rise {slope:.2f} dB/dB ({verdict}), IIP3 {iip3[0]:.2f} and {iip3[1]:.2f} dBm")
    return status


if __name__ == "__main__":
    sys.exit(main())
