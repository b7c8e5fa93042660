# ==============================================================================
# model_step.py    Fine-input step and enable edge, model against transistors
# ==============================================================================

import os
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from dahlo import deck, measure

MODEL_TOP  = ROOT / "model/dahlo_vco_model.sp"
MODEL_CARD = ROOT / "model/params/dahlo_vco_typical.sp"
STEP_AT_S  = 100e-9
STOP_S     = 1.6e-6
STEP_UA    = 100
WORKERS    = 3

# The tank is held at vdd in both views, so the transient can take long steps
# and shows the varactor bias alone. The fine step is a current into the
# bench's 1 kohm at vfine, 0.1 V.
EVENTS = {
    "fine_code0":  dict(band=0,  enable_delay=0,         step=True),
    "fine_code15": dict(band=15, enable_delay=0,         step=True),
    "enable_code15": dict(band=15, enable_delay=STEP_AT_S, step=False),
}

STILL = """
Vstill_p    xvco.tankp vdd        0
Vstill_n    xvco.tankn vdd        0
Istep       0          vfine      PWL(0 0 {at:g} 0 {edge:g} {current:g})
.control
save v(xvco.vvar) v(vfine)
tran 1n {stop:g} 0 1n
write run.raw v(xvco.vvar) v(vfine)
.endc
.end
"""


def simulate(folder, header, netlist, event, view):
    settings = EVENTS[event]
    run_folder = folder / f"{view}_{event}"
    run_folder.mkdir(parents=True, exist_ok=True)
    title = f"model_step: {view} at band code {settings['band']}, {event}"
    top = MODEL_TOP if view == "model" else ROOT / "spice/dahlo_vco.sp"
    text = deck.vco_head(title, header, netlist, settings["band"], 4, 0.6, top=top)
    text = text.replace(".param en_delay  = 0", f".param en_delay  = {settings['enable_delay']:g}")
    if view == "model":
        text += f'.include "{MODEL_CARD}"\n'
    current = STEP_UA * 1e-6 if settings["step"] else 0
    text += STILL.format(at=STEP_AT_S, edge=STEP_AT_S + 1e-9, current=current, stop=STOP_S)
    started = time.monotonic()
    deck.run(run_folder, "run", text)
    seconds = time.monotonic() - started
    time_axis, vvar = measure.vectors(run_folder / "run.raw", ["time", "v(xvco.vvar)"])
    return time_axis, vvar, seconds


def settle_time(time_axis, vvar, start, band=1e-3) -> float:
    final = vvar[-1]
    outside = np.flatnonzero(np.abs(vvar - final) > band)
    last = time_axis[outside[-1]] if outside.size else time_axis[0]
    return max(last - start, 0.0)


def pole_from_step(time_axis, vvar, start) -> float:
    before = np.interp(start, time_axis, vvar)
    final = vvar[-1]
    level = before + (final - before) * (1 - np.exp(-1))
    after = time_axis > start
    crossed = np.flatnonzero(np.sign(vvar[after] - level) != np.sign(before - level))
    if not crossed.size:
        raise measure.MeasureError("vvar never crosses 63 % of its step")
    return 1 / (2 * np.pi * (time_axis[after][crossed[0]] - start))


def main() -> None:
    folder = Path(os.environ["SIGNOFF_DIR"])
    header = Path(os.environ["SIGNOFF_HEADER"])
    netlist = Path(os.environ["SIGNOFF_NETLIST"])
    if not MODEL_CARD.exists():
        raise SystemExit(f"model_step: {MODEL_CARD} is missing, run make model-params")

    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        runs = {(event, view): pool.submit(simulate, folder, header, netlist, event, view)
                for event in EVENTS for view in ("transistors", "model")}
        results = {key: run.result() for key, run in runs.items()}

    # Figures
    for (event, view), (time_axis, vvar, seconds) in results.items():
        measure.figure(f"{view}_{event}_settle_ns", settle_time(time_axis, vvar, STEP_AT_S) * 1e9)
        measure.figure(f"{view}_{event}_final_v", vvar[-1])
        measure.figure(f"{view}_{event}_run_s", seconds)
        if EVENTS[event]["step"]:
            measure.figure(f"{view}_{event}_pole_mhz", pole_from_step(time_axis, vvar, STEP_AT_S) / 1e6)

    # Plot
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    figure, axes = plt.subplots(1, len(EVENTS), figsize=(10, 3.2))
    for axis, event in zip(axes, EVENTS):
        for view, style in (("transistors", "-"), ("model", "--")):
            time_axis, vvar, _ = results[event, view]
            axis.plot(time_axis * 1e6, vvar, style, label=view)
        axis.set_title(event.replace("_", ", "))
        axis.set_xlabel("Time (us)")
        axis.grid(True, alpha=0.3)
    axes[0].set_ylabel("VVAR (V)")
    axes[0].legend()
    figure.tight_layout()
    figure.savefig(folder / "model_step.png", dpi=90)


if __name__ == "__main__":
    main()
