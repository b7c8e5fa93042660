# ==============================================================================
# weak_trims.py    Weakest point's swing at every trim code
# ==============================================================================

import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import oscillation
from dahlo import measure, trim, weak_point

WORKERS = 2


def main() -> None:
    folder = Path(os.environ["SIGNOFF_DIR"])
    header = Path(os.environ["SIGNOFF_HEADER"])
    netlist = Path(os.environ["SIGNOFF_NETLIST"])
    hot_header = weak_point.write_header(header, folder)
    codes = range(trim.FIRST_CODE, trim.LAST_CODE + 1)
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        runs = {code: pool.submit(oscillation.run_band, folder, hot_header, netlist, weak_point.BAND, code,
                                  weak_point.FINE_V, f"trim{code}") for code in codes}
        results = {code: run.result() for code, run in runs.items()}

    for code, result in results.items():
        measure.figure(f"amplitude_trim{code}_mv", result["amplitude"] * 1e3)
        measure.figure(f"freq_trim{code}_ghz", result["frequency"] / 1e9)
    weakest = min(results, key=lambda code: results[code]["amplitude"])
    measure.figure("weakest_trim_code", weakest)
    if weakest != weak_point.TRIM:
        sys.exit(f"weak_trims: trim code {weakest} is weaker than the benches' trim code {weak_point.TRIM}")


if __name__ == "__main__":
    main()
