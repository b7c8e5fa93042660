# ==============================================================================
# curve16.py    All 16 band codes on transistors and model
# ==============================================================================

import csv
import os
import sys
import threading
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import model
from dahlo import deck, measure
from dahlo import trim as trim_tool

CODES          = range(16)
FINE_V         = (0.2, 0.6, 1.0)
CENTRE_V       = 0.6
TRIM_VDD       = 1.2
TRIM_TEMP      = 27.0
WORKERS        = 2
VIEWS          = ("transistors", "model")

# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

# The fit's own small decks run outside the pool, so every ngspice run takes
# a slot here to hold the sweep to WORKERS processes.
slots = threading.BoundedSemaphore(WORKERS)
deck_run = deck.run


def run_in_slot(folder, name, text):
    with slots:
        return deck_run(folder, name, text)


class Runs(model.Runs):
    """The model bench's runs on a pool of WORKERS, each point run once."""

    def __init__(self, folder, header, netlist):
        super().__init__(folder, header, netlist)
        self.pool.shutdown()
        self.pool = ThreadPoolExecutor(max_workers=WORKERS)
        self.points = {}

    def point(self, band, fine, trim, card=None):
        view = "model" if card else "transistors"
        key = (view, band, fine, trim)
        if key not in self.points:
            label = f"{view}_trim{trim}_code{band}_fine{fine:g}"
            self.points[key] = self.oscillation(label, band, fine, model=card, trim=trim)
        return self.points[key]

    def transistor_bands(self, trim):
        # Production's trim source: codes 0 and 15 at fine input 0.6 V
        runs = [self.point(band, trim_tool.FINE_V, trim) for band in trim_tool.BANDS]
        low, high = (run.result().frequency for run in runs)
        return low, high


# ------------------------------------------------------------------------------
# Figures of one 16-code grid
# ------------------------------------------------------------------------------
# grid maps (band code, fine input in V) to frequency in Hz

def curve_figures(grid) -> dict[str, float]:
    centre = np.array([grid[band, CENTRE_V] for band in CODES])
    steps = np.diff(centre)
    mean_step = (centre[-1] - centre[0]) / 15
    if not mean_step > 0:
        raise measure.MeasureError(f"frequency does not rise with band code: mean step {mean_step:g} Hz")
    low = np.array([min(grid[band, FINE_V[0]], grid[band, FINE_V[-1]]) for band in CODES])
    high = np.array([max(grid[band, FINE_V[0]], grid[band, FINE_V[-1]]) for band in CODES])
    gains = (high - low) / (FINE_V[-1] - FINE_V[0])
    if not gains.min() > 0:
        raise measure.MeasureError("a band code has no fine tuning gain")
    return {"mean_step_mhz": mean_step / 1e6,
            "step_error_pct": float(np.max(np.abs(steps - mean_step)) / mean_step * 100),
            "largest_step_mhz": float(steps.max()) / 1e6,
            "smallest_step_mhz": float(steps.min()) / 1e6,
            "gain_ratio": float(gains.max() / gains.min()),
            "overlap_steps": float(np.min(high[:-1] - low[1:]) / mean_step),
            "span_steps": float(np.min(high - low) / mean_step),
            "low_edge_ghz": low[0] / 1e9,
            "high_edge_ghz": high[-1] / 1e9}


def write_csv(path, trim, grids, errors) -> None:
    with open(path, "w") as table:
        table.write("band_code,fine_v,trim,transistor_hz,model_hz,error_pct\n")
        for band in CODES:
            for fine in FINE_V:
                table.write(f"{band},{fine:.1f},{trim},{grids['transistors'][band, fine]:.9g},"
                            f"{grids['model'][band, fine]:.9g},{errors[band, fine]:.4f}\n")


def print_table(trim, grids, errors) -> None:
    print(f"16-code curve at trim {trim}, frequency in GHz and model error in %")
    print(f"{'code':>4} " + "".join(f"{f'tr {fine:.1f} V':>11}{f'model':>11}{'error':>8}" for fine in FINE_V))
    for band in CODES:
        print(f"{band:>4} " + "".join(f"{grids['transistors'][band, fine] / 1e9:>11.5f}"
                                      f"{grids['model'][band, fine] / 1e9:>11.5f}"
                                      f"{errors[band, fine]:>+8.3f}" for fine in FINE_V))


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

def read_transistors(path) -> tuple[int, dict]:
    """The trim and the 48 transistor points of an earlier run's curve16.csv."""
    with open(path) as table:
        rows = list(csv.DictReader(table))
    trims = {int(row["trim"]) for row in rows}
    points = {(int(row["band_code"]), float(row["fine_v"])): float(row["transistor_hz"]) for row in rows}
    expected = {(band, fine) for band in CODES for fine in FINE_V}
    if len(trims) != 1 or set(points) != expected or len(rows) != len(expected):
        sys.exit(f"curve16: {path} does not hold the 48 points of one trim")
    return trims.pop(), points


def main() -> None:
    # A trim code given on the command line replaces the production search.
    # --transistors CSV takes the transistor points of an earlier run of the
    # same circuit and runs the model alone.
    arguments = sys.argv[1:]
    reused = None
    if arguments[:1] == ["--transistors"] and len(arguments) == 2:
        reused = read_transistors(ROOT / arguments[1])
        arguments = []
    if len(arguments) > 1 or (len(arguments) == 1 and arguments[0] not in map(str, range(8))):
        sys.exit("usage: curve16.py [TRIM | --transistors CSV]")
    fixed_trim = int(arguments[0]) if arguments else (reused[0] if reused else None)
    folder = Path(os.environ["SIGNOFF_DIR"])
    header = Path(os.environ["SIGNOFF_HEADER"])
    netlist = Path(os.environ["SIGNOFF_NETLIST"])
    corner = os.environ.get("SIGNOFF_CORNER", "")
    vdd = float(os.environ["SIGNOFF_VDD"])
    temp = float(os.environ["SIGNOFF_TEMP"])
    if (vdd, temp) != (TRIM_VDD, TRIM_TEMP):
        sys.exit(f"curve16: production trims at {TRIM_VDD:g} V and {TRIM_TEMP:g} C, and this corner is at "
                 f"{vdd:g} V and {temp:g} C; run it at typical")
    iref = 20e-6 * (1 + deck.IREF_TC_PER_K * (temp - 27))
    deck.run = run_in_slot

    runs = Runs(folder, header, netlist)
    try:
        # Characterisation first, then the held runs as soon as it is done
        characterised = runs.pool.submit(model.characterise, folder, header, netlist, vdd, iref)
        held = {}

        def start_held(done):
            if not done.exception():
                table, parameters, levels, held_bands = done.result()
                held["runs"] = model.start_held(runs, levels, held_bands)

        characterised.add_done_callback(start_held)

        # Production trim on the transistors, then the 48 points at that trim
        if fixed_trim is None:
            trimmed, asked = trim_tool.choose(runs.transistor_bands)
            trim_code = trimmed.code
        else:
            trim_code = fixed_trim
        transistors = ({} if reused else
                       {(band, fine): runs.point(band, fine, trim_code) for band in CODES for fine in FINE_V})

        # Model fit at the corner, then the same 48 points
        table, parameters, levels, held_bands = characterised.result()
        card, fitted = model.fit_tank(folder, header, corner, vdd, runs, parameters, levels, held_bands,
                                      held["runs"])
        models = {(band, fine): runs.point(band, fine, trim_code, card=card) for band in CODES for fine in FINE_V}
        grids = {"transistors": reused[1] if reused else {key: run.result().frequency
                                                          for key, run in transistors.items()},
                 "model": {key: run.result().frequency for key, run in models.items()}}
    finally:
        runs.close()

    errors = {key: (grids["model"][key] / grids["transistors"][key] - 1) * 100 for key in grids["transistors"]}
    write_csv(folder / "curve16.csv", trim_code, grids, errors)
    print_table(trim_code, grids, errors)

    # Trim
    measure.figure("trim_code", trim_code)
    if fixed_trim is None:
        measure.figure("trim_error_mhz", trimmed.error_hz / 1e6)
        measure.figure("trim_at_end", int(trimmed.at_end))
        for code, (low, high) in asked.items():
            measure.figure(f"trim{code}_code0_ghz", low / 1e9)
            measure.figure(f"trim{code}_code15_ghz", high / 1e9)

    # 16-code figures of both views
    for view in VIEWS:
        for name, value in curve_figures(grids[view]).items():
            measure.figure(f"{view}_{name}", value)

    # Model error at every point, and the largest
    for (band, fine), error in sorted(errors.items()):
        measure.figure(f"error_code{band}_fine{round(fine * 10):02d}_pct", error)
    (worst_band, worst_fine), worst = max(errors.items(), key=lambda item: abs(item[1]))
    measure.figure("largest_error_pct", abs(worst))
    measure.figure("largest_error_code", worst_band)
    measure.figure("largest_error_fine_v", worst_fine)
    measure.figure("held_amplitude_mv", float(np.min(fitted["amplitude"])) * 1e3)
    measure.figure("drive", fitted["drive"])


if __name__ == "__main__":
    main()
