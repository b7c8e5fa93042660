# ==============================================================================
# model_run.py    Transients of the Verilog-A model and the trim tool's model source
# ==============================================================================

import os
import re
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from dahlo import deck, measure

ROOT = deck.ROOT

# As the trim tool reads them from a tester's table
BANDS          = (0, 15)
FINE_V         = 0.6

STOP_S         = 25e-9
WINDOW_S       = 8e-9
KIT            = "ihp-sg13g2"
KIT_OSDI       = ("mosvar", "psp103", "psp103_nqs", "r3_cmc")


class ModelError(RuntimeError):
    pass


def _model_top() -> Path:
    return ROOT / "model/dahlo_vco_model.sp"


def _model_osdi() -> Path:
    return ROOT / "build/model/dahlo_vco.osdi"


def _kit() -> Path:
    pdk_root = os.environ.get("PDK_ROOT", "")
    if not pdk_root:
        raise ModelError("PDK_ROOT is not set; it names the folder that holds the ihp-sg13g2 kit")
    kit = Path(pdk_root) / KIT
    if not kit.is_dir():
        raise ModelError(f"the kit folder {kit} is missing; check PDK_ROOT")
    return kit


def _kit_file(path: Path) -> Path:
    if not path.is_file():
        raise ModelError(f"the kit file {path} is missing; check PDK_ROOT")
    return path


# ------------------------------------------------------------------------------
# Corner header
# ------------------------------------------------------------------------------

def _corner(corner: str, limits: Path) -> dict:
    try:
        with open(limits, "rb") as file:
            tables = tomllib.load(file).get("corner", [])
    except OSError as error:
        raise ModelError(f"cannot read the corners of {limits}: {error}") from None
    except tomllib.TOMLDecodeError as error:
        raise ModelError(f"{limits} is not valid TOML: {error}") from None

    names = [table.get("name") for table in tables]
    found = [table for table in tables if table.get("name") == corner]
    if not found:
        raise ModelError(f"unknown corner {corner!r}; {limits} defines "
                         f"{', '.join(str(name) for name in names) or 'none'}")
    if len(found) > 1:
        raise ModelError(f"{limits} defines corner {corner!r} {len(found)} times")
    table = found[0]
    missing = [key for key in ("process", "vdd", "temp") if key not in table]
    if missing:
        raise ModelError(f"corner {corner!r} of {limits} lacks {', '.join(missing)}")
    return table


def _section(library: Path, section: str) -> str:
    # A section the library lacks would only fail inside ngspice
    text = _kit_file(library).read_text(errors="replace")
    if not re.search(rf"^\.lib\s+{re.escape(section)}\s*$", text, re.IGNORECASE | re.MULTILINE):
        raise ModelError(f"the kit library {library} has no section {section}")
    return f".lib {library} {section}"


def corner_header(corner: str, limits: Path = ROOT / "signoff/dahlo.limits.toml") -> str:
    """The ngspice header of a corner, line for line as the sign-off command writes it."""
    table = _corner(corner, Path(limits))
    kit = _kit()
    models = kit / "libs.tech/ngspice/models"
    process = table["process"]
    passive = {key: table.get(key, "typ") for key in ("res", "cap", "hbt")}
    lines = [f"* {corner}",
             _section(models / "cornerMOSlv.lib", f"mos_{process}"),
             _section(models / "cornerMOShv.lib", f"mos_{process}"),
             _section(models / "cornerRES.lib", f"res_{passive['res']}"),
             _section(models / "cornerCAP.lib", f"cap_{passive['cap']}"),
             _section(models / "cornerHBT.lib", f"hbt_{passive['hbt']}"),
             _section(models / "cornerDIO.lib", f"dio_{process}"),
             f".include {_kit_file(models / 'sg13g2_bondpad.lib')}",
             ".option seed=1 method=trap reltol=1e-4",
             f".temp {table['temp']:g}",
             f".param vdd={table['vdd']:g}",
             f'.include "{_kit_file(kit / "libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice")}"']
    return "\n".join(lines) + "\n"


# ------------------------------------------------------------------------------
# Run folder
# ------------------------------------------------------------------------------

def spiceinit(folder) -> Path:
    """Writes the .spiceinit that a run in folder needs: kit and model OSDI, ROOT on the source path."""
    osdi = _kit() / "libs.tech/ngspice/osdi"
    model = _model_osdi()
    if not model.is_file():
        raise ModelError(f"the compiled model {model} is missing; run `make model` first")
    lines = ["set num_threads=1",
             "set ng_nomodcheck",
             "set norefvalue",
             "set numdgt=10",
             *(f"osdi {_kit_file(osdi / f'{name}.osdi')}" for name in KIT_OSDI),
             f"osdi {model}",
             f"setcs sourcepath = ( $sourcepath '{ROOT}' )"]
    path = Path(folder) / ".spiceinit"
    path.write_text("\n".join(lines) + "\n")
    return path


# ------------------------------------------------------------------------------
# Oscillation transient
# ------------------------------------------------------------------------------

TRANSIENT = """
.control
save {vectors}
tran 2p {stop_ns:g}n
write run.raw {vectors}
.endc
.end
"""

VECTORS = ("v(outp)", "v(outn)", "v(xvco.tankp)", "v(xvco.tankn)", "v(xvco.vvar)")


@dataclass(frozen=True)
class Oscillation:
    frequency: float
    amplitude: float
    vvar:      float
    raw:       Path


def oscillation(folder, title, header, netlist, band, trim, fine, *, top, card=None, hold=None,
                kick_ua, stop_s, window_s) -> Oscillation:
    """One transient of the macro in folder, and its steady frequency, amplitude and vvar.

    folder needs the .spiceinit that spiceinit() writes, or one from the caller."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    raw = folder / "run.raw"
    raw.unlink(missing_ok=True)

    text = deck.vco_head(title, header, netlist, band, trim, fine, kick_ua=kick_ua, top=top)
    if card is not None:
        text += f'.include "{card}"\n'
    vectors = VECTORS
    if hold is not None:
        text += f"Vhold       xvco.vvar  0          {hold:.6g}\n"
        vectors += ("i(vhold)",)
    deck.run(folder, "run", text + TRANSIENT.format(vectors=" ".join(vectors), stop_ns=stop_s * 1e9))

    time, outp, outn, tankp, tankn, vvar = measure.vectors(raw, ["time", *VECTORS])
    if time[-1] < stop_s * (1 - 1e-9):
        raise deck.SimulationError(f"transient in {folder} ends at {time[-1]:g} s, not {stop_s:g} s")
    return Oscillation(frequency=measure.frequency(time, outp - outn, window_s),
                       amplitude=measure.amplitude(time, tankp - tankn, window_s),
                       vvar=measure.window_mean(time, vvar, window_s),
                       raw=raw)


# ------------------------------------------------------------------------------
# Model source for the trim tool
# ------------------------------------------------------------------------------

# vco_head includes a netlist of cells; the model top holds its blocks itself
NO_CELLS = "* The model top dahlo_vco_model.sp needs no cells from a netlist\n"

CARD_MODEL = re.compile(r"^\s*\.model\s+dahlo_vco_va\s", re.IGNORECASE | re.MULTILINE)


class ModelSource:
    """Band frequencies of one trim code from the model at a corner."""

    def __init__(self, corner: str, card, folder, workers: int = 2):
        self.corner = corner
        self.card = Path(card).resolve()
        self.folder = Path(folder).resolve()
        self.workers = workers

        # Every check before the first run
        self.header_text = corner_header(corner)
        if not self.card.is_file():
            raise ModelError(f"the model card {card} is missing")
        if not CARD_MODEL.search(self.card.read_text(errors="replace")):
            raise ModelError(f"the model card {card} defines no model dahlo_vco_va")
        self.top = _model_top()
        if not self.top.is_file():
            raise ModelError(f"the model top {self.top} is missing")
        if not _model_osdi().is_file():
            raise ModelError(f"the compiled model {_model_osdi()} is missing; run `make model` first")

        self.folder.mkdir(parents=True, exist_ok=True)
        self.header = self.folder / "header.spice"
        self.header.write_text(self.header_text)
        self.netlist = self.folder / "cells.spice"
        self.netlist.write_text(NO_CELLS)

    def run(self, trim: int, band: int) -> Oscillation:
        folder = self.folder / f"trim{trim}_band{band}"
        folder.mkdir(parents=True, exist_ok=True)
        spiceinit(folder)
        title = (f"trim: dahlo_vco (model) at {self.corner}, trim {trim}, band code {band}, "
                 f"fine input {FINE_V:g} V")
        return oscillation(folder, title, self.header, self.netlist, band, trim, FINE_V,
                           top=self.top, card=self.card, kick_ua=deck.KICK_UA,
                           stop_s=STOP_S, window_s=WINDOW_S)

    def __call__(self, trim: int) -> tuple[float, float]:
        with ThreadPoolExecutor(max_workers=self.workers) as pool:
            runs = [pool.submit(self.run, trim, band) for band in BANDS]
            low, high = (run.result().frequency for run in runs)
        return low, high
