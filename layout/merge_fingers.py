# ==============================================================================
# merge_fingers.py    Parallel MOS fingers of an extraction merged
# ==============================================================================

import argparse
import re
import sys
from collections import defaultdict
from pathlib import Path

MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")
AS_DRAWN   = {"tankp", "tankn"}
AREAS      = {"ad": "as", "pd": "ps"}
VALUE      = re.compile(r"^([0-9.eE+-]+)([a-zA-Z]*)$")
SCALE      = {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


class NetlistError(RuntimeError):
    pass


def number(text: str) -> float:
    found = VALUE.match(text)
    if not found or found[2].lower() not in SCALE:
        raise NetlistError(f"unreadable value {text!r}")
    return float(found[1]) * SCALE[found[2].lower()]


def parameters(words: list[str]) -> dict[str, str]:
    values = {}
    for word in words:
        key, equals, value = word.partition("=")
        if not equals:
            raise NetlistError(f"unreadable parameter {word!r}")
        values[key.lower()] = value
    return values


# ------------------------------------------------------------------------------
# Merge
# ------------------------------------------------------------------------------

def merge(text: str) -> tuple[str, int, int]:
    """The netlist with the fingers of each device joined, and the counts before and after."""
    lines = text.splitlines()
    header = [index for index, line in enumerate(lines) if line.lower().startswith(".subckt")]
    footer = [index for index, line in enumerate(lines) if line.lower().startswith(".ends")]
    if len(header) != 1 or len(footer) != 1 or footer[0] < header[0]:
        raise NetlistError("the extraction must hold exactly one subcircuit")
    if any(line.startswith("+") for line in lines):
        raise NetlistError("continuation lines are not expected in Magic's output")

    groups = defaultdict(list)
    copies = defaultdict(list)
    kept = []
    for line in lines[header[0] + 1:footer[0]]:
        words = line.split()
        is_mos = len(words) >= 6 and words[0].upper().startswith("X") and words[5] in MOS_MODELS
        # The kit's cards scale fringe capacitance with ng, so fingers on the
        # tank keep ng=1. Identical ones are joined by m, which the kit's
        # subcircuit hands to the model as mult, an exact parallel copy. The
        # copies share one mismatch draw, which only vbias samples, and the
        # tank does not set its figure.
        if is_mos and AS_DRAWN.intersection(words[1:5]):
            copies[tuple(words[1:])].append(words[0])
        elif is_mos:
            name, drain, gate, source, body, model = words[:6]
            values = parameters(words[6:])
            if "w" not in values or "l" not in values:
                raise NetlistError(f"{name} has no w or l")
            others = tuple(sorted((key, value) for key, value in values.items()
                                  if key not in ("w", "ad", "as", "pd", "ps", "ng")))
            channel = tuple(sorted((drain, source)))
            groups[(model, channel, gate, body, others)].append((drain, values))
        elif words:
            kept.append(line)

    # Junction areas and perimeters follow the net that each finger put them on
    merged = []
    for number_of, ((model, channel, gate, body, others), fingers) in enumerate(groups.items()):
        drain, source = channel
        width = sum(number(values["w"]) for _, values in fingers)
        count = sum(int(values.get("ng", "1")) for _, values in fingers)
        totals = {key: 0.0 for key in ("ad", "as", "pd", "ps")}
        for finger_drain, values in fingers:
            for key, partner in AREAS.items():
                on_drain, on_source = number(values.get(key, "0")), number(values.get(partner, "0"))
                if finger_drain != drain:
                    on_drain, on_source = on_source, on_drain
                totals[key] += on_drain
                totals[partner] += on_source
        fields = [f"Xmerged{number_of}", drain, gate, source, body, model,
                  f"w={width:.6g}", f"ng={count}"]
        fields += [f"{key}={value:.6g}" for key, value in totals.items()]
        fields += [f"{key}={value}" for key, value in others]
        merged.append(" ".join(fields))

    # Fingers on the tank
    for words, names in copies.items():
        values = parameters(list(words[5:]))
        count = len(names) * int(values.pop("m", "1"))
        fields = [names[0], *words[:5], *(f"{key}={value}" for key, value in values.items()), f"m={count}"]
        merged.append(" ".join(fields))

    before = sum(len(fingers) for fingers in groups.values()) + sum(len(names) for names in copies.values())
    out = lines[:header[0] + 1] + merged + kept + lines[footer[0]:]
    return "\n".join(out) + "\n", before, len(merged)


def main() -> None:
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("extracted", type=Path)
    parser.add_argument("merged", type=Path)
    arguments = parser.parse_args()
    try:
        text, before, after = merge(arguments.extracted.read_text())
    except (OSError, NetlistError) as error:
        print(f"merge_fingers: {error}", file=sys.stderr)
        sys.exit(2)
    arguments.merged.write_text(text)
    print(f"merge_fingers: {before} MOS fingers joined into {after} devices in {arguments.merged}")


if __name__ == "__main__":
    main()
