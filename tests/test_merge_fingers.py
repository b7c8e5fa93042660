# ==============================================================================
# test_merge_fingers.py    Finger merging of the core's extraction
# ==============================================================================

import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "layout"))

import merge_fingers

HEADER = ".subckt cell a b tankp tankn vss vdd"
FOOTER = ".ends cell"


def netlist(*body: str) -> str:
    return "\n".join(["* test cell", HEADER, *body, FOOTER]) + "\n"


def devices(text: str) -> list[list[str]]:
    return [line.split() for line in text.splitlines() if line.startswith("Xmerged")]


def values(words: list[str]) -> dict[str, float]:
    return {key: merge_fingers.number(value) for key, value in
            (word.split("=") for word in words[6:]) if key != "l" and key != "pre_layout"}


# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------

def test_fingers_of_alternating_orientation_join_with_their_areas_on_their_nets():
    text, before, after = merge_fingers.merge(netlist(
        "X1 a g b vss sg13_lv_nmos ad=1p pd=4u as=3p ps=8u w=2u l=0.5u pre_layout=0",
        "X2 b g a vss sg13_lv_nmos ad=5p pd=16u as=7p ps=32u w=2u l=0.5u pre_layout=0",
        "X3 a g b vss sg13_lv_nmos ad=2p pd=2u as=4p ps=6u w=3u l=0.5u pre_layout=0"))
    assert (before, after) == (3, 1)
    (words,) = devices(text)
    assert words[1:6] == ["a", "g", "b", "vss", "sg13_lv_nmos"]
    found = values(words)
    assert found["w"] == pytest.approx(7e-6)
    assert found["ng"] == 3
    # Area on a: X1's drain, X2's source, X3's drain
    assert found["ad"] == pytest.approx(1e-12 + 7e-12 + 2e-12)
    assert found["as"] == pytest.approx(3e-12 + 5e-12 + 4e-12)
    assert found["pd"] == pytest.approx(4e-6 + 32e-6 + 2e-6)
    assert found["ps"] == pytest.approx(8e-6 + 16e-6 + 6e-6)


def test_other_gates_lengths_and_models_stay_apart():
    text, before, after = merge_fingers.merge(netlist(
        "X1 a g b vss sg13_lv_nmos w=1u l=0.5u",
        "X2 a h b vss sg13_lv_nmos w=1u l=0.5u",
        "X3 a g b vss sg13_lv_nmos w=1u l=1u",
        "X4 a g b vdd sg13_lv_pmos w=1u l=0.5u"))
    assert (before, after) == (4, 4)


def test_identical_fingers_on_the_tank_join_by_m_and_the_rest_is_kept():
    body = ("X1 vdd tankp vdd vdd sg13_lv_pmos w=5u l=1u",
            "X2 vdd tankp vdd vdd sg13_lv_pmos w=5u l=1u",
            "X3 a b cap_cmim l=5u w=5u",
            "Cw0 a b 1.5e-15",
            "X4 a b vss rppd l=2u w=1u b=0")
    text, before, after = merge_fingers.merge(netlist(*body))
    assert (before, after) == (2, 1)
    assert "X1 vdd tankp vdd vdd sg13_lv_pmos w=5u l=1u m=2" in text.splitlines()
    assert not any(line.startswith("X2 ") for line in text.splitlines())
    for line in body[2:]:
        assert line in text.splitlines()
    assert text.splitlines()[1] == HEADER and text.splitlines()[-1] == FOOTER


def test_tank_fingers_that_differ_in_any_value_or_net_stay_apart_with_ng_kept():
    text, before, after = merge_fingers.merge(netlist(
        "X1 vdd tankp vdd vdd sg13_lv_pmos w=5u l=1u as=0 ad=1p",
        "X2 vdd tankp vdd vdd sg13_lv_pmos w=5u l=1u as=2p ad=1p",
        "X3 vdd tankn vdd vdd sg13_lv_pmos w=5u l=1u as=0 ad=1p",
        "X4 tankp tankn s vss sg13_lv_nmos w=3u l=0.13u m=3",
        "X5 tankp tankn s vss sg13_lv_nmos w=3u l=0.13u m=3"))
    assert (before, after) == (5, 4)
    lines = text.splitlines()
    assert "X1 vdd tankp vdd vdd sg13_lv_pmos w=5u l=1u as=0 ad=1p m=1" in lines
    assert "X2 vdd tankp vdd vdd sg13_lv_pmos w=5u l=1u as=2p ad=1p m=1" in lines
    assert "X4 tankp tankn s vss sg13_lv_nmos w=3u l=0.13u m=6" in lines
    assert not any("ng=" in line for line in lines)


# ------------------------------------------------------------------------------
# Bad input
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("text", [
    "",
    "X1 a g b vss sg13_lv_nmos w=1u l=1u\n",
    netlist("X1 a g b vss sg13_lv_nmos w=1u l=1u") + HEADER + "\n" + FOOTER + "\n",
    netlist("X1 a g b vss sg13_lv_nmos w=1x l=1u"),
    netlist("X1 a g b vss sg13_lv_nmos l=1u"),
    netlist("X1 a g b vss sg13_lv_nmos w=1u l=1u broken"),
    netlist("X1 a g b vss sg13_lv_nmos w=1u", "+ l=1u"),
])
def test_garbled_netlists_fail(text):
    with pytest.raises(merge_fingers.NetlistError):
        merge_fingers.merge(text)


def test_command_line_fails_on_a_missing_file(tmp_path):
    done = subprocess.run([sys.executable, str(ROOT / "layout" / "merge_fingers.py"),
                           str(tmp_path / "absent.spice"), str(tmp_path / "out.spice")],
                          capture_output=True, text=True)
    assert done.returncode == 2
    assert not (tmp_path / "out.spice").exists()


def test_command_line_writes_the_merged_netlist(tmp_path):
    source = tmp_path / "cell.spice"
    source.write_text(netlist("X1 a g b vss sg13_lv_nmos w=1u l=1u", "X2 b g a vss sg13_lv_nmos w=1u l=1u"))
    done = subprocess.run([sys.executable, str(ROOT / "layout" / "merge_fingers.py"),
                           str(source), str(tmp_path / "out.spice")], capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    assert "2 MOS fingers joined into 1 devices" in done.stdout
    assert len(devices((tmp_path / "out.spice").read_text())) == 1
