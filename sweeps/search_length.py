# ==============================================================================
# search_length.py    Tuning bench's trim search, short runs against full
# ==============================================================================

import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import tuning
from dahlo import deck, measure, trim


def search(simulator, stop) -> trim.TrimResult:
    return trim.search(lambda code: tuning.trim_frequency(simulator, deck.PRODUCTION, code, stop))


def main() -> None:
    folder = Path(os.environ["SIGNOFF_DIR"])
    header = Path(os.environ["SIGNOFF_HEADER"])
    netlist = Path(os.environ["SIGNOFF_NETLIST"])
    production = deck.write_header_at(header, folder / "header_trim.spice", deck.PRODUCTION)
    simulator = tuning.Simulator(folder, netlist, {deck.PRODUCTION: production})
    try:
        results = {name: search(simulator, stop)
                   for name, stop in (("short", tuning.SEARCH_STOP_S), ("full", tuning.STOP_S))}
    finally:
        simulator.close()

    for name, result in results.items():
        measure.figure(f"{name}_trim_code", result.code)
        for code, midpoint in result.measured.items():
            measure.figure(f"{name}_trim{code}_midpoint_ghz", midpoint / 1e9)
    if results["short"].code != results["full"].code:
        sys.exit(f"search_length: short runs choose trim {results['short'].code}, "
                 f"full runs trim {results['full'].code}")


if __name__ == "__main__":
    main()
