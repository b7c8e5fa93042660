# ==============================================================================
# deck.py    Deck head around dahlo_vco for command benches
# ==============================================================================

from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]

IREF_TC_PER_K = 2000e-6
KICK_UA       = 0.5


def vco_head(title: str, header, netlist, band: int, trim: int, fine: float,
             kick_ua: float = KICK_UA) -> str:
    """Title, corner, cells and the bench around the macro, as the plain decks have them."""
    return f"""{title}
.include "{header}"
.include "{netlist}"

.param code      = {band}
.param trim      = {trim}
.param vfine_v   = {fine:g}
.param iref_tc   = {IREF_TC_PER_K:g}
.param en_delay  = 0
.param kick_ua   = {kick_ua:g}
.param kick_sign = {{sgn(agauss(0, 1, 1))}}

.include "{ROOT}/benches/vco_bench.sp"
.include "{ROOT}/benches/divider_load.sp"
.include "{ROOT}/spice/dahlo_vco.sp"
"""
