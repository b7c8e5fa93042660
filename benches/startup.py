# ==============================================================================
# startup.py    Start-up time from the enable edge
# ==============================================================================

import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from dahlo import deck, measure, weak_point

BANDS          = (0, 15)
SIGNS          = (1, -1)
TRIM_CODE      = 4
FINE_V         = 0.6
EN_DELAY_S     = 2e-9
STOP_S         = 18e-9
THRESHOLD      = 0.300
WORKERS        = 2
SAVED          = "v(outp) v(outn) v(en)"

# The run ends 16 ns after the edge, past the 15 ns limit of the row, so a
# start-up too slow for the row still crosses the threshold or fails the run.

# The operating point has en low, with the reference branches on, so the
# biases have settled before the edge. The kick comes 0.1 ns after it.
CONTROL = """
.control
save {saved}
tran 2p {stop_ns:g}n
write startup.raw {saved}
.endc
.end
"""


def enable_time(time, enable, vdd) -> float:
    """The time at which the en pin crosses half the supply, rising."""
    crossings = measure.rising_crossings(time, enable - vdd / 2)
    if crossings.size != 1:
        raise measure.MeasureError(f"en crosses vdd/2 rising {crossings.size} times, once expected")
    return float(crossings[0])


def run_enable(folder, header, netlist, name, band, trim, fine, sign) -> float:
    folder = folder / name
    folder.mkdir(parents=True, exist_ok=True)
    raw = folder / "startup.raw"
    raw.unlink(missing_ok=True)
    title = (f"startup: dahlo_vco from en rising, band code {band}, trim {trim}, "
             f"fine input {fine:g} V, kick sign {sign:+d}")
    text = deck.vco_head(title, header, netlist, band, trim, fine, en_delay=EN_DELAY_S, kick_sign=str(sign))
    deck.run(folder, "startup", text + CONTROL.format(saved=SAVED, stop_ns=STOP_S * 1e9))

    time, outp, outn, enable = measure.vectors(raw, ["time", "v(outp)", "v(outn)", "v(en)"])
    if time[-1] < STOP_S * (1 - 1e-9):
        raise deck.SimulationError(f"transient in {folder} ends at {time[-1]:g} s, not {STOP_S:g} s")
    vdd = deck.header_conditions(Path(header).read_text()).vdd
    return measure.startup_time(time, outp - outn, enable_time(time, enable, vdd), THRESHOLD)


def main() -> None:
    folder = Path(os.environ["SIGNOFF_DIR"])
    header = Path(os.environ["SIGNOFF_HEADER"])
    netlist = Path(os.environ["SIGNOFF_NETLIST"])
    conditions = deck.header_conditions(header.read_text())
    hot = os.environ.get("SIGNOFF_PROCESS") == weak_point.PROCESS and conditions.temp == weak_point.TEMP

    # The hot run of the slow process adds the weakest point at the weakest
    # trim code, with one kick polarity to hold its cost.
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        runs = {(band, sign): pool.submit(run_enable, folder, header, netlist, f"code{band}_kick{sign:+d}",
                                          band, TRIM_CODE, FINE_V, sign)
                for band in BANDS for sign in SIGNS}
        if hot:
            hot_header = weak_point.write_header(header, folder)
            runs["hot"] = pool.submit(run_enable, folder, hot_header, netlist, "hot", weak_point.BAND,
                                      weak_point.TRIM, weak_point.FINE_V, SIGNS[0])
        times = {key: run.result() for key, run in runs.items()}

    measure.figure("time_ns", measure.worst(times, "max")[1] * 1e9)
    for key, value in times.items():
        if key == "hot":
            measure.figure("time_hot_ns", value * 1e9)
            continue
        band, sign = key
        polarity = "plus" if sign > 0 else "minus"
        measure.figure(f"time_code{band}_{polarity}_ns", value * 1e9)
    if hot:
        measure.figure("hot_trim_code", weak_point.TRIM)


if __name__ == "__main__":
    main()
