# ==============================================================================
# vvar_offset.py    VVAR and frequency after start-up, long run
# ==============================================================================

import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from dahlo import deck, measure

BANDS            = (0, 15)
TRIM_CODE        = 4
FINE_V           = 0.6
STEP_S           = 2e-12
STOP_S           = 500e-9
BENCH_END_S      = 25e-9
WINDOW_S         = 8e-9
TRACE_STEP_S     = 4e-9
COARSE_STEP_S    = 4e-12
STEP_LIMIT_PCT   = 0.01
WORKERS          = 2
VECTORS          = ("v(outp)", "v(outn)", "v(xvco.vvar)")
MODEL_TOP        = ROOT / "model/dahlo_vco_model.sp"

TRANSIENT = """
.control
save {vectors}
tran {step_ps:g}p {stop_ns:g}n
write run.raw {vectors}
.endc
.end
"""


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

def simulate(folder, header, netlist, card, band, step_s, stop_s) -> tuple[np.ndarray, ...]:
    """Time, differential output and vvar of one transient, of the static top or of the model."""
    label = f"code{band}_step{step_s * 1e12:g}p_stop{stop_s * 1e9:g}n"
    run_folder = folder / "runs" / label
    run_folder.mkdir(parents=True, exist_ok=True)
    raw = run_folder / "run.raw"
    raw.unlink(missing_ok=True)
    view = "model" if card else "transistors"
    title = (f"vvar_offset: dahlo_vco ({view}) at trim {TRIM_CODE}, band code {band}, "
             f"fine input {FINE_V:g} V, {label}")
    text = deck.vco_head(title, header, netlist, band, TRIM_CODE, FINE_V,
                         top=MODEL_TOP if card else deck.STATIC_TOP)
    if card:
        text += f'.include "{card}"\n'
    deck.run(run_folder, "run", text + TRANSIENT.format(vectors=" ".join(VECTORS), step_ps=step_s * 1e12,
                                                        stop_ns=stop_s * 1e9))
    time, outp, outn, vvar = measure.vectors(raw, ["time", *VECTORS])
    if time[-1] < stop_s * (1 - 1e-9):
        raise deck.SimulationError(f"transient in {run_folder} ends at {time[-1]:g} s, not {stop_s:g} s")
    return time, outp - outn, vvar


def up_to(end, time, *signals) -> tuple[np.ndarray, ...]:
    inside = time <= end * (1 + 1e-9)
    return (time[inside], *(signal[inside] for signal in signals))


def window(end, time, output, vvar) -> tuple[float, float]:
    """Frequency and mean vvar over the window that ends at end."""
    time, output, vvar = up_to(end, time, output, vvar)
    return measure.frequency(time, output, WINDOW_S), measure.window_mean(time, vvar, WINDOW_S)


def fall_time(time, vvar, settled) -> float:
    """Time after the bench's window for the vvar offset to fall to 1/e of its value there."""
    ends = np.arange(BENCH_END_S, time[-1] * (1 + 1e-9), TRACE_STEP_S)
    offsets = np.array([measure.window_mean(*up_to(end, time, vvar), WINDOW_S) - settled for end in ends])
    below = np.nonzero(np.abs(offsets) <= abs(offsets[0]) / np.e)[0]
    if below.size == 0:
        raise measure.MeasureError("the vvar offset does not fall to 1/e within the run")
    first = below[0]
    if first == 0:
        return 0.0
    # Interpolated between the last window above 1/e and the first below
    level = abs(offsets[0]) / np.e
    above, under = abs(offsets[first - 1]), abs(offsets[first])
    return float(ends[first - 1] + (above - level) / (above - under) * TRACE_STEP_S - BENCH_END_S)


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

def main() -> None:
    if len(sys.argv) != 2 or sys.argv[1] not in ("transistors", "model"):
        sys.exit("usage: vvar_offset.py transistors|model")
    folder = Path(os.environ["SIGNOFF_DIR"])
    header = Path(os.environ["SIGNOFF_HEADER"])
    netlist = Path(os.environ["SIGNOFF_NETLIST"])
    corner = os.environ["SIGNOFF_CORNER"]

    # The model runs from the committed parameter set of its corner
    card = None
    if sys.argv[1] == "model":
        card = ROOT / f"model/params/dahlo_vco_{corner}.sp"
        if not card.is_file():
            sys.exit(f"vvar_offset: the model card {card} is missing")

    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        coarse_runs = {band: pool.submit(simulate, folder, header, netlist, card, band, COARSE_STEP_S,
                                         BENCH_END_S)
                       for band in BANDS}
        long_runs = {band: pool.submit(simulate, folder, header, netlist, card, band, STEP_S, STOP_S)
                     for band in BANDS}
        long_runs = {band: run.result() for band, run in long_runs.items()}
        coarse_runs = {band: run.result() for band, run in coarse_runs.items()}

    worst_step = 0.0
    for band in BANDS:
        time, output, vvar = long_runs[band]
        bench_frequency, bench_vvar = window(BENCH_END_S, time, output, vvar)
        end_frequency, end_vvar = window(time[-1], time, output, vvar)
        before_frequency, before_vvar = window(time[-1] - 100e-9, time, output, vvar)

        # Offsets of the bench's window from the end of the run
        measure.figure(f"code{band}_vvar_operating_point_v", vvar[0])
        measure.figure(f"code{band}_bench_vvar_v", bench_vvar)
        measure.figure(f"code{band}_end_vvar_v", end_vvar)
        measure.figure(f"code{band}_vvar_offset_mv", (bench_vvar - end_vvar) * 1e3)
        measure.figure(f"code{band}_end_above_operating_point_mv", (end_vvar - vvar[0]) * 1e3)
        measure.figure(f"code{band}_bench_ghz", bench_frequency / 1e9)
        measure.figure(f"code{band}_end_ghz", end_frequency / 1e9)
        measure.figure(f"code{band}_frequency_offset_mhz", (bench_frequency - end_frequency) / 1e6)
        measure.figure(f"code{band}_frequency_offset_pct", (bench_frequency / end_frequency - 1) * 100)

        # Settling of the last 100 ns and the offset's fall time
        measure.figure(f"code{band}_last_100ns_vvar_change_mv", (end_vvar - before_vvar) * 1e3)
        measure.figure(f"code{band}_last_100ns_frequency_change_pct", (end_frequency / before_frequency - 1) * 100)
        measure.figure(f"code{band}_offset_fall_ns", fall_time(time, vvar, end_vvar) * 1e9)

        # The same window with a coarser step ceiling
        coarse_frequency, coarse_vvar = window(BENCH_END_S, *coarse_runs[band])
        change = (coarse_frequency / bench_frequency - 1) * 100
        measure.figure(f"code{band}_coarse_step_frequency_change_pct", change)
        measure.figure(f"code{band}_coarse_step_vvar_change_mv", (coarse_vvar - bench_vvar) * 1e3)
        worst_step = max(worst_step, abs(change))
    measure.figure("coarse_step_largest_change_pct", worst_step)
    measure.figure("coarse_step_within_limit", int(worst_step <= STEP_LIMIT_PCT))


if __name__ == "__main__":
    main()
