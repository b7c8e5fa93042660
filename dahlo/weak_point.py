# ==============================================================================
# weak_point.py    Weakest oscillation point of the trimmed range
# ==============================================================================

from pathlib import Path

from dahlo import deck, trim

# ss, 125 C and 1.14 V at band code 0 and fine input 1.0 V hold the lowest
# vvar, the lowest frequency and the hottest tank loss together.
PROCESS        = "ss"
TEMP           = 125.0
VDD            = 1.14
BAND           = 0
FINE_V         = 1.0
CONDITIONS     = deck.Conditions(vdd=VDD, temp=TEMP)

# The swing there rises with the trim code, so the range's first code is
# its weakest (make weak-trims, design notes section 15.3). Running it spares
# each bench the trim search that production would make.
TRIM           = trim.FIRST_CODE


def write_header(header: Path, folder: Path) -> Path:
    return deck.write_header_at(header, folder / "header_hot.spice", CONDITIONS)
