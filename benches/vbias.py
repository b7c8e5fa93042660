# ==============================================================================
# vbias.py    Varactor-bias steps of one mismatch sample
# ==============================================================================

import os
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from dahlo import deck, measure

BANDS     = (0, 5, 10, 15)
TRIM_CODE = 4
FINE_V    = 0.6

DECK_TAIL = """.control
foreach band {bands}
  alterparam code = $band
  reset
  op
  print v(xvco.vvar)
end
.endc
.end
"""


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

def plain_header(text: str) -> str:
    """The same corner with the kit's plain models in place of its mismatch sections."""
    plain, count = re.subn(r"(?m)^(\.lib\s+\S+\s+\w+?)_mismatch\s*$", r"\1", text)
    if count == 0:
        raise RuntimeError("the header loads no mismatch section, so this run is not a mismatch sample")
    return plain


def varactor_bias(folder: Path, header: Path, netlist: Path) -> dict[int, float]:
    folder.mkdir(parents=True, exist_ok=True)
    title = "vbias: dahlo_vco varactor bias at band codes 0, 5, 10 and 15"
    log = deck.run(folder, "vbias", deck.vco_head(title, header, netlist, BANDS[0], TRIM_CODE, FINE_V, kick_ua=0)
                   + DECK_TAIL.format(bands=" ".join(map(str, BANDS))))
    values = [float(value) for value in re.findall(r"(?m)^v\(xvco\.vvar\)\s*=\s*(\S+)", log)]
    if len(values) != len(BANDS):
        raise RuntimeError(f"{len(values)} operating points read in {folder}, {len(BANDS)} expected")
    return dict(zip(BANDS, values))


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def steps(bias: dict[int, float]) -> dict[str, float]:
    return {f"{low}_{high}": bias[high] - bias[low] for low, high in zip(BANDS, BANDS[1:])}


def step_errors_pct(sample: dict[int, float], nominal: dict[int, float]) -> dict[str, float]:
    sample_steps, nominal_steps = steps(sample), steps(nominal)
    return {name: 100 * abs(sample_steps[name] - nominal_steps[name]) / nominal_steps[name]
            for name in nominal_steps}


def main() -> None:
    folder = Path(os.environ["SIGNOFF_DIR"])
    header = Path(os.environ["SIGNOFF_HEADER"])
    netlist = Path(os.environ["SIGNOFF_NETLIST"])

    sample = varactor_bias(folder / "sample", header, netlist)
    plain = folder / "plain.spice"
    plain.write_text(plain_header(header.read_text()))
    nominal = varactor_bias(folder / "nominal", plain, netlist)

    errors = step_errors_pct(sample, nominal)
    measure.figure("step_error_pct", measure.worst(errors, "max")[1])
    for name, value in errors.items():
        measure.figure(f"step_error_{name}_pct", value)

    # The kit's rppd mismatch draws about one sigma off the plain model, so
    # report each code's offset rather than hide it in the steps.
    for band in BANDS:
        measure.figure(f"vvar_code{band}_v", sample[band])
        measure.figure(f"vvar_offset_code{band}_pct", 100 * (sample[band] - nominal[band]) / nominal[band])


if __name__ == "__main__":
    main()
