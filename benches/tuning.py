# ==============================================================================
# tuning.py    Trim search and coarse-fine tuning grid of dahlo_vco
# ==============================================================================

import os
import sys
from concurrent.futures import Future, ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from dahlo import deck, measure, trim

BANDS          = (0, 5, 10, 15)
FINE_V         = (0.2, 0.6, 1.0)
CENTRE_V       = 0.6
TRIM_BANDS     = (0, 15)
UNTRIMMED      = 4
LOW_EDGE_HZ    = 5.2e9
HIGH_EDGE_HZ   = 6.0e9
STOP_S         = 25e-9
WINDOW_S       = 8e-9
WORKERS        = 3

# The trim search runs as the model bench's held runs do. Its choice is the
# same as with full runs (design notes, section 15.4).
SEARCH_STOP_S   = 12e-9
SEARCH_WINDOW_S = 6e-9

# The base source drains straight into vvar, the units through their steering
# pairs. The core is simulated flat from its extraction, where x1/n is x1_n.
DRAINS         = ("v(xvco.vvar)", *(f"v(xvco.xcore.xcurrent_s{unit})" for unit in range(1, 16)))
TANK           = ("v(xvco.tankp)", "v(xvco.tankn)")
SAVED          = ("v(outp)", "v(outn)", *TANK, "i(vsupply)", *DRAINS)

@dataclass(frozen=True)
class Point:
    conditions: deck.Conditions
    trim:       int
    band:       int
    fine:       float
    stop:       float = STOP_S

    @property
    def label(self) -> str:
        label = (f"vdd{self.conditions.vdd:g}_temp{self.conditions.temp:g}"
                 f"_trim{self.trim}_code{self.band}_fine{self.fine:g}")
        return label if self.stop == STOP_S else f"{label}_stop{self.stop * 1e9:g}ns"

    @property
    def window(self) -> float:
        return WINDOW_S if self.stop == STOP_S else SEARCH_WINDOW_S


@dataclass(frozen=True)
class Result:
    frequency:    float
    smallest_vsd: float
    tank_peak:    float


# ------------------------------------------------------------------------------
# Transient runs
# ------------------------------------------------------------------------------

CONTROL = """
.control
save {saved}
tran 2p {stop_ns:g}n
write tuning.raw {saved}
.endc
.end
"""


class Simulator:
    """Runs each point once, on a pool of ngspice workers, one thread a run."""

    def __init__(self, folder: Path, netlist: Path, headers: dict[deck.Conditions, Path]):
        self.folder = folder
        self.netlist = netlist
        self.headers = headers
        self.pool = ThreadPoolExecutor(max_workers=WORKERS)
        self.runs: dict[Point, Future] = {}

    def start(self, point: Point) -> Future:
        if point not in self.runs:
            self.runs[point] = self.pool.submit(self._simulate, point)
        return self.runs[point]

    def close(self) -> None:
        # Cancel runs not yet started, so that a failure or an unused guess
        # ends the script without waiting for them.
        self.pool.shutdown(wait=True, cancel_futures=True)

    def _simulate(self, point: Point) -> Result:
        folder = self.folder / "runs" / point.label
        folder.mkdir(parents=True, exist_ok=True)
        raw = folder / "tuning.raw"
        raw.unlink(missing_ok=True)
        title = f"tuning: dahlo_vco at trim {point.trim}, band code {point.band}, fine input {point.fine:g} V"
        head = deck.vco_head(title, self.headers[point.conditions], self.netlist,
                             point.band, point.trim, point.fine, top=deck.STATIC_TOP)
        deck.run(folder, "tuning", head + CONTROL.format(saved=" ".join(SAVED), stop_ns=point.stop * 1e9))

        # Frequency and source headroom
        time, outp, outn, tankp, tankn, *drains = measure.vectors(raw, ["time", "v(outp)", "v(outn)", *TANK, *DRAINS])
        if time[-1] < point.stop * (1 - 1e-9):
            raise deck.SimulationError(f"transient in {folder} ends at {time[-1]:g} s")
        frequency = measure.frequency(time, outp - outn, point.window)
        # The base source and units 1 to the band code are on
        switched_on = drains[:point.band + 1]
        smallest_vsd = min(point.conditions.vdd - measure.window_mean(time, drain, point.window)
                           for drain in switched_on)
        return Result(frequency, smallest_vsd, float(max(tankp.max(), tankn.max())))


# ------------------------------------------------------------------------------
# Trim search and grid
# ------------------------------------------------------------------------------

def trim_frequency(simulator, conditions, code, stop=SEARCH_STOP_S) -> float:
    runs = [simulator.start(Point(conditions, code, band, CENTRE_V, stop)) for band in TRIM_BANDS]
    return sum(run.result().frequency for run in runs) / len(runs)


def search_trim(simulator, conditions, corner) -> trim.TrimResult:
    # Start trim 4, where production starts, and the untrimmed runs that the
    # grid needs whatever trim is chosen, so that all workers are busy while
    # the search waits on its answers.
    for band in TRIM_BANDS:
        simulator.start(Point(conditions, trim.START_CODE, band, CENTRE_V, SEARCH_STOP_S))
    for band in BANDS:
        simulator.start(Point(corner, UNTRIMMED, band, CENTRE_V))
    return trim.search(lambda code: trim_frequency(simulator, conditions, code))


def measure_grid(simulator, corner, code) -> tuple[dict, dict]:
    trimmed = {(band, fine): simulator.start(Point(corner, code, band, fine))
               for band in BANDS for fine in FINE_V}
    untrimmed = {band: simulator.start(Point(corner, UNTRIMMED, band, CENTRE_V))
                 for band in BANDS}
    return ({key: run.result() for key, run in trimmed.items()},
            {band: run.result() for band, run in untrimmed.items()})


# ------------------------------------------------------------------------------
# Figures from the frequency table
# ------------------------------------------------------------------------------
# grid maps (band code, fine input in V) to frequency in Hz; centre maps band
# code to frequency at fine input 0.6 V.

def centre_of(grid) -> dict[int, float]:
    return {band: grid[band, CENTRE_V] for band in BANDS}


def code_step(centre) -> float:
    step = (centre[BANDS[-1]] - centre[BANDS[0]]) / (BANDS[-1] - BANDS[0])
    if not step > 0:
        raise measure.MeasureError(f"frequency does not rise with band code: mean step {step:g} Hz")
    return step


def step_error_pct(centre) -> float:
    step = code_step(centre) * (BANDS[1] - BANDS[0])
    steps = [centre[upper] - centre[lower] for lower, upper in zip(BANDS, BANDS[1:])]
    return max(abs(each - step) / step * 100 for each in steps)


def fine_span(grid, band) -> float:
    return abs(grid[band, FINE_V[0]] - grid[band, FINE_V[-1]])


def span_steps(grid) -> float:
    return min(fine_span(grid, band) for band in BANDS) / code_step(centre_of(grid))


def gain_ratio(grid) -> float:
    gains = [fine_span(grid, band) / (FINE_V[-1] - FINE_V[0]) for band in BANDS]
    if not min(gains) > 0:
        raise measure.MeasureError("a band code has no fine tuning gain")
    return max(gains) / min(gains)


def segment_gains(grid, band) -> list[float]:
    # Signed, so that a fold in the fine curve shows
    return [(grid[band, upper] - grid[band, lower]) / (upper - lower)
            for lower, upper in zip(FINE_V, FINE_V[1:])]


def edges(grid) -> tuple[float, float]:
    return (min(grid[BANDS[0], fine] for fine in FINE_V),
            max(grid[BANDS[-1], fine] for fine in FINE_V))


def fine_name(fine) -> str:
    # The sign-off tool reads only word characters in a figure name, so no dot
    return f"fine{round(fine * 10):02d}"


def print_figures(result, grid, untrimmed, smallest_vsd, tank_peak) -> None:
    low, high = edges(grid)

    # Locked figures
    measure.figure("low_edge_ghz", low / 1e9)
    measure.figure("high_edge_ghz", high / 1e9)
    measure.figure("span_steps", span_steps(grid))
    measure.figure("step_error_pct", step_error_pct(centre_of(grid)))
    measure.figure("untrimmed_step_error_pct", step_error_pct(untrimmed))
    measure.figure("gain_ratio", gain_ratio(grid))

    # Reported figures
    measure.figure("trim_code", result.code)
    measure.figure("trim_at_end", int(result.at_end))
    for code, midpoint in result.measured.items():
        measure.figure(f"trim{code}_midpoint_ghz", midpoint / 1e9)
    measure.figure("low_margin_mhz", (LOW_EDGE_HZ - low) / 1e6)
    measure.figure("high_margin_mhz", (high - HIGH_EDGE_HZ) / 1e6)
    for band in BANDS:
        for segment, gain in zip(("low", "high"), segment_gains(grid, band)):
            measure.figure(f"gain_code{band}_{segment}_mhz_per_v", gain / 1e6)
    for band in BANDS:
        for fine in FINE_V:
            measure.figure(f"freq_code{band}_{fine_name(fine)}_ghz", grid[band, fine] / 1e9)
    measure.figure("smallest_vsd_v", smallest_vsd)
    measure.figure("tank_peak_v", tank_peak)


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

def main() -> None:
    folder = Path(os.environ["SIGNOFF_DIR"])
    header = Path(os.environ["SIGNOFF_HEADER"])
    netlist = Path(os.environ["SIGNOFF_NETLIST"])

    # Headers for the corner and for the trim search
    corner = deck.header_conditions(header.read_text())
    search_conditions = deck.PRODUCTION
    headers = {corner: header}
    if search_conditions != corner:
        headers[search_conditions] = deck.write_header_at(header, folder / "header_trim.spice", search_conditions)

    simulator = Simulator(folder, netlist, headers)
    try:
        result = search_trim(simulator, search_conditions, corner)
        trimmed, untrimmed = measure_grid(simulator, corner, result.code)
    finally:
        simulator.close()

    # Every run that the bench made, the search's too, counts for the tank peak
    grid = {key: run.frequency for key, run in trimmed.items()}
    every_run = [future.result() for future in simulator.runs.values() if future.done() and not future.cancelled()]
    print_figures(result, grid, {band: run.frequency for band, run in untrimmed.items()},
                  min(run.smallest_vsd for run in trimmed.values()),
                  max(run.tank_peak for run in every_run))


if __name__ == "__main__":
    main()
