# ==============================================================================
# curve.py    Tuning curve table and plot from the tuning bench
# ==============================================================================

import re
import sys
from pathlib import Path

BANDS = (0, 5, 10, 15)
FINES = {"fine02": 0.2, "fine06": 0.6, "fine10": 1.0}

FIGURE = re.compile(r"^(\w+) = (\S+)$")


def read_figures(path) -> dict[str, float]:
    figures = {}
    for line in Path(path).read_text().splitlines():
        match = FIGURE.match(line.strip())
        if match:
            figures[match[1]] = float(match[2])
    return figures


def grid(figures) -> dict[int, dict[float, float]]:
    table = {}
    for band in BANDS:
        table[band] = {}
        for tag, fine in FINES.items():
            name = f"freq_code{band}_{tag}_ghz"
            if name not in figures:
                raise KeyError(f"the tuning log holds no figure {name}")
            table[band][fine] = figures[name]
    return table


def print_table(table, figures) -> None:
    print(f"Tuning curve at typical, trim code {int(figures['trim_code'])}, frequency in GHz")
    print("code " + "".join(f"{f'fine {fine:.1f} V':>14}" for fine in FINES.values()))
    for band, row in table.items():
        print(f"{band:>4} " + "".join(f"{row[fine]:>14.4f}" for fine in FINES.values()))
    for name in ("low_edge_ghz", "high_edge_ghz", "span_steps", "step_error_pct", "gain_ratio"):
        print(f"{name:<16} {figures[name]:.4g}")


def plot(table, path) -> None:
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(figsize=(5.6, 3.2), dpi=100)
    for band, row in table.items():
        axes.plot(list(row), list(row.values()), marker="o", label=f"code {band}")
    axes.axhspan(5.2, 6.0, color="0.9", zorder=0)
    axes.set_xlabel("Fine input (V)")
    axes.set_ylabel("Frequency (GHz)")
    axes.set_title("DAHLO tuning curve, typical, after trim", fontsize=9)
    axes.legend(fontsize=7, loc="center left", bbox_to_anchor=(1.0, 0.5))
    axes.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(path)


def main() -> None:
    log, picture = sys.argv[1], sys.argv[2]
    figures = read_figures(log)
    table = grid(figures)
    print_table(table, figures)
    plot(table, picture)


if __name__ == "__main__":
    main()
