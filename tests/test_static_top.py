# ==============================================================================
# test_static_top.py    Static-line bench top against the macro top
# ==============================================================================

import re
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


def statements(path: Path, subckt: str) -> list[str]:
    """The subcircuit's header and statements, continuation lines joined and spaces folded."""
    text = path.read_text()
    body = re.search(rf"(?ims)^(\.subckt {subckt}\b.*?)^\.ends", text)
    assert body, f"{path} holds no subcircuit {subckt}"
    joined = []
    for line in body[1].splitlines():
        line = line.split("$")[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:].strip()
        else:
            joined.append(line)
    return [" ".join(statement.split()) for statement in joined]


def test_the_static_top_differs_from_the_macro_only_by_its_line_drivers():
    macro = statements(ROOT / "spice/dahlo_vco.sp", "dahlo_vco")
    static = statements(ROOT / "benches/dahlo_vco_static.sp", "dahlo_vco")
    assert macro.pop(0) == static.pop(0)
    decoder = [line for line in macro if line.lower().startswith("xdecoder ")]
    lines = [line for line in static if line.lower().startswith("xlines ")]
    assert len(decoder) == 1 and len(lines) == 1
    assert [line for line in macro if line not in decoder] == [line for line in static if line not in lines]

    # The same thermometer nets, without the code and enable inputs
    decoder_nets = decoder[0].split()[1:-1]
    line_nets = lines[0].split()[1:-1]
    assert line_nets == [net for net in decoder_nets if not re.fullmatch(r"code\d|en", net)]


def test_every_line_driver_has_its_own_line_and_threshold():
    drivers = statements(ROOT / "benches/static_lines.sp", "static_lines")[1:]
    assert len(drivers) == 15
    for line, driver in enumerate(drivers):
        words = driver.split()
        assert words[1:3] == [f"therm{line}", f"therm_b{line}"]
        assert words[-1] == f"line={line}"
