# =============================================================================
# plots.py                       the datasheet's plots from the delay sweep
# =============================================================================
"""Draw doc/transfer_fine.png, doc/error_supply_temp.png and doc/hold_node.png.

Usage: python3 tools/plots.py [--sweep CSV] [--model CSV] [--out FOLDER]
"""

import argparse
import csv
import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
LSB_NS = 0.15625
DELAY_LIMIT_LSB = 2
HOLD_BUDGET_MV = 1
CORNERS = ["tt", "ss_cold", "ff_hot"]
SOURCE = "record \"Pyrtic delay sweep and hold node\""


class Missing(Exception):
    """An input of the plots that is absent or cannot be read."""


# -----------------------------------------------------------------------------
# Inputs
# -----------------------------------------------------------------------------

def rows_of(path, needed):
    """Rows of a CSV whose comment lines start with '#'; every needed column must be there."""
    try:
        lines = [line for line in pathlib.Path(path).read_text().splitlines()
                 if not line.startswith("#")]
    except OSError as error:
        raise Missing(f"{path}: {error.strerror}") from None
    reader = csv.DictReader(lines)
    absent = [name for name in needed if name not in (reader.fieldnames or [])]
    if absent:
        raise Missing(f"{path}: no column {', '.join(absent)}")
    return list(reader)


def number(row, name):
    text = row.get(name, "")
    return float(text) if text else None


def read_sweep(path):
    return rows_of(path, ["run", "group", "bench", "corner", "tdelay_ns", "vdd", "temp", "state",
                          "revision", "count", "error_lsb", "vhold_drift_mv", "reset_offset_mv",
                          "kick_mv"])


def read_model(path):
    """(delay in ns, fractional code) of the model's transfer curve, by delay, and
    the revision that its generator names."""
    try:
        rows = rows_of(path, ["delay_ns", "code"])
        first = pathlib.Path(path).read_text().splitlines()[0]
    except Missing as error:
        raise Missing(f"the model's transfer curve is missing ({error}); the model "
                      "writes it, and transfer_fine.png is not drawn without it") from None
    # the typical corner at its own supply and temperature
    rows = [row for row in rows if row.get("corner", "tt") == "tt"
            and not row.get("vdd") and not row.get("temp")]
    try:
        points = sorted((float(row["delay_ns"]), float(row["code"])) for row in rows)
    except ValueError as error:
        raise Missing(f"{path}: {error}") from None
    if not points:
        raise Missing(f"{path}: no point of the model's transfer curve")
    if "revision" not in first:
        raise Missing(f"{path}: its first line names no revision")
    return points, first.split("revision")[-1].strip()


def select(rows, group, **values):
    return [row for row in rows if row["group"] == group
            and all(number(row, name) == value for name, value in values.items())]


def revisions(rows):
    found = list(dict.fromkeys(row["revision"] for row in rows if row["revision"]))
    return ", ".join(found) or "none"


# -----------------------------------------------------------------------------
# Plots
# -----------------------------------------------------------------------------

def points(axes, rows, x, y, **style):
    """Read runs as filled markers, failed runs that still hold a figure as open ones."""
    for state, fill in (("read", None), ("failed", "none")):
        chosen = [row for row in rows if row["state"] == state and number(row, y) is not None]
        if chosen:
            axes.plot([number(row, x) for row in chosen], [number(row, y) for row in chosen],
                      "o", markerfacecolor=fill, linestyle="none",
                      label=style.get("label", "transistors") + (" (run failed)" if fill else ""),
                      color=style.get("color", "C0"))


def limits(axes, value, label):
    axes.axhline(value, color="0.5", linestyle="--", linewidth=0.8, label=label)
    axes.axhline(-value, color="0.5", linestyle="--", linewidth=0.8)


def transfer(pyplot, rows, model, path):
    model, model_revision = model
    chosen = select(rows, "transfer")
    figure, (top, bottom) = pyplot.subplots(2, 1, figsize=(6, 6.5), sharex=True,
                                            gridspec_kw={"height_ratios": [2, 1]})
    delays = [number(row, "tdelay_ns") for row in chosen]
    span = [0, max(delays + [model[-1][0]])]

    top.plot(span, [delay / LSB_NS for delay in span], color="0.5", linewidth=0.8,
             label="ideal, delay / 156.25 ps")
    top.plot([delay for delay, _ in model], [code for _, code in model], color="C1",
             label="model, fractional code")
    points(top, chosen, "tdelay_ns", "count")
    top.set_ylabel("count")
    top.legend(fontsize=8)
    top.grid(alpha=0.3)

    bottom.plot([delay for delay, _ in model], [code - delay / LSB_NS for delay, code in model],
                color="C1", label="model, fractional code")
    points(bottom, chosen, "tdelay_ns", "error_lsb")
    limits(bottom, DELAY_LIMIT_LSB, "limit of delay_2ns")
    bottom.set_xlabel("delay (ns)")
    bottom.set_ylabel("error (LSB)")
    bottom.legend(fontsize=8)
    bottom.grid(alpha=0.3)

    figure.suptitle("Fine-range transfer at tt\n"
                    f"transistors: delay_2ns, signoff sim runs of revision {revisions(chosen)}\n"
                    f"{SOURCE}\nmodel: make model-sweep of revision {model_revision}",
                    fontsize=9)
    figure.tight_layout()
    figure.savefig(path, dpi=100)
    pyplot.close(figure)


def supply_temperature(pyplot, rows, path):
    reference = select(rows, "transfer", tdelay_ns=2.0)
    supply = select(rows, "supply") + reference
    temperature = select(rows, "temperature") + reference
    figure, (left, right) = pyplot.subplots(1, 2, figsize=(7, 3.8), sharey=True)
    for axes, chosen, x, label in ((left, supply, "vdd", "vdd (V), 27 C"),
                                   (right, temperature, "temp", "temperature (C), vdd 1.2 V")):
        chosen = sorted(chosen, key=lambda row: number(row, x))
        axes.plot([number(row, x) for row in chosen if number(row, "error_lsb") is not None],
                  [number(row, "error_lsb") for row in chosen
                   if number(row, "error_lsb") is not None], color="C0", linewidth=0.8)
        points(axes, chosen, x, "error_lsb")
        limits(axes, DELAY_LIMIT_LSB, "limit")
        axes.set_xlabel(label)
        axes.grid(alpha=0.3)
    left.set_ylabel("error (LSB)")
    left.legend(fontsize=8)
    figure.suptitle("2 ns delay at tt against supply and temperature\n"
                    f"signoff sim runs of revision {revisions(supply + temperature)}\n{SOURCE}",
                    fontsize=9)
    figure.tight_layout()
    figure.savefig(path, dpi=100)
    pyplot.close(figure)


def hold_node(pyplot, rows, path):
    delay = {row["corner"]: row for row in select(rows, "transfer", tdelay_ns=2.0)
             + select(rows, "corners")}
    comparator = {row["corner"]: row for row in select(rows, "comparator")}
    bars = [("cmp_eod kick", comparator, "kick_mv"),
            ("vhold drift, delay_2ns", delay, "vhold_drift_mv"),
            ("reset offset, delay_2ns", delay, "reset_offset_mv")]
    figure, axes = pyplot.subplots(figsize=(6, 4))
    width = 0.26
    for index, (label, source, name) in enumerate(bars):
        places, values, failed = [], [], []
        for place, corner in enumerate(CORNERS):
            row = source.get(corner)
            value = number(row, name) if row else None
            if value is None:
                failed.append(place + (index - 1) * width)
                continue
            places.append(place + (index - 1) * width)
            values.append(value)
        axes.bar(places, values, width, label=label, color=f"C{index}")
        if failed:
            axes.plot(failed, [0] * len(failed), "x", color=f"C{index}")
    limits(axes, HOLD_BUDGET_MV, "budget, 1 mV")
    axes.axhline(0, color="black", linewidth=0.6)
    axes.set_xticks(range(len(CORNERS)), CORNERS)
    axes.set_ylabel("mV")
    axes.set_ylim(top=1.35 * axes.get_ylim()[1])
    axes.legend(fontsize=7, ncol=2, loc="upper left")
    axes.grid(axis="y", alpha=0.3)
    used = list(delay.values()) + list(comparator.values())
    axes.set_title("Hold node at the sign-off corners\n"
                   f"signoff sim runs of revision {revisions(used)}\n{SOURCE}", fontsize=9)
    figure.tight_layout()
    figure.savefig(path, dpi=100)
    pyplot.close(figure)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--sweep", default=ROOT / "doc" / "delay_sweep.csv", type=pathlib.Path)
    parser.add_argument("--model", default=ROOT / "doc" / "model_transfer.csv", type=pathlib.Path)
    parser.add_argument("--out", default=ROOT / "doc", type=pathlib.Path)
    args = parser.parse_args()

    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    try:
        rows = read_sweep(args.sweep)
        supply_temperature(pyplot, rows, args.out / "error_supply_temp.png")
        hold_node(pyplot, rows, args.out / "hold_node.png")
        print(f"wrote error_supply_temp.png and hold_node.png in {args.out}")

        # The transfer plot is never drawn without the model's curve.
        transfer(pyplot, rows, read_model(args.model), args.out / "transfer_fine.png")
    except Missing as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1
    print(f"wrote transfer_fine.png in {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
