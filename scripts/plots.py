"""Generates the datasheet plots in docs/plots/*.png from the outputs of a litint signoff run."""
from __future__ import annotations

import argparse
import math
import subprocess
import sys
from pathlib import Path

DEFAULT_RUN = Path("build/signoff/litint")
DEFAULT_OUT = Path("docs/plots")

CORNERS = ("tt", "ss_cold", "ff_hot")
CORNER_COLOURS = {"tt": "#4d4d4d", "ss_cold": "tab:blue", "ff_hot": "tab:red"}

GAIN_ROWS = ("gain_p1n", "gain_n1n", "gain_p10n", "gain_n10n")
GAIN_LABELS = ("+1 nA", "-1 nA", "+10 nA", "-10 nA")
MISMATCH_ROW = "gain_pn_mismatch"
GAIN_LIMIT_PCT = 2.0
MISMATCH_LIMIT_PCT = 1.0
NONLINEARITY_LIMIT_PCT = 0.5

READINGS_HEADER = "applied_a,read_a,error_pct"
READINGS_PER_POLARITY = 10

NOISE_TERMS = (
    ("r1g_fa", "sensor 1 GOhm"),
    ("in_reset_fa", "IN reset sample"),
    ("az_fa", "autozero sample"),
    ("ramp_fa", "gain stage, ramp"),
    ("cmp_fa", "comparator, threshold"),
    ("quant_fa", "32 MHz count"),
)
NOISE_TOTAL = "irms_fa"
NOISE_LIMIT_FA = 150.0

SIZE_INCHES = (7.0, 4.5)
DPI = 100


class InputError(Exception):
    """A run output that is missing or cannot be read."""


def read_lines(path: Path) -> list[str]:
    try:
        return Path(path).read_text().splitlines()
    except FileNotFoundError:
        raise InputError(f"{path}: missing") from None
    except (OSError, UnicodeDecodeError) as exc:
        raise InputError(f"{path}: cannot read ({exc})") from exc


def number(text: str, path: Path, line_number: int) -> float:
    try:
        value = float(text)
    except ValueError:
        raise InputError(f"{path}:{line_number}: '{text}' is not a number") from None
    if not math.isfinite(value):
        raise InputError(f"{path}:{line_number}: '{text}' is not a finite number")
    return value


# Readers

def read_values(path: Path, rows, corners) -> tuple[dict, set]:
    """{row: {corner: value}} for the given rows and corners, and the netlists they came from."""
    lines = read_lines(path)
    if not lines or lines[0].strip() != "row,where,value,unit,netlist":
        raise InputError(f"{path}: the header is not 'row,where,value,unit,netlist'")

    table = {}
    for line_number, line in enumerate(lines[1:], start=2):
        if not line.strip():
            continue
        fields = line.split(",")
        if len(fields) != 5:
            raise InputError(f"{path}:{line_number}: expected 5 fields, got '{line}'")
        row, where, value, unit, netlist = (field.strip() for field in fields)
        if (row, where) in table:
            raise InputError(f"{path}:{line_number}: {row} at {where} is given twice")
        table[row, where] = (number(value, path, line_number), unit, netlist)

    values = {}
    netlists = set()
    for row in rows:
        values[row] = {}
        for corner in corners:
            if (row, corner) not in table:
                raise InputError(f"{path}: no value of {row} at {corner}")
            value, unit, netlist = table[row, corner]
            if unit != "%":
                raise InputError(f"{path}: {row} at {corner} is in '{unit}', expected '%'")
            values[row][corner] = value
            netlists.add(netlist)
    return values, netlists


def read_model_readings(path: Path) -> list[tuple[float, float, float]]:
    """(applied_a, read_a, error_pct) per line, both polarities."""
    lines = read_lines(path)
    if not lines or lines[0].strip() != READINGS_HEADER:
        raise InputError(f"{path}: the header is not '{READINGS_HEADER}'")

    readings = []
    for line_number, line in enumerate(lines[1:], start=2):
        if not line.strip():
            continue
        fields = line.split(",")
        if len(fields) != 3:
            raise InputError(f"{path}:{line_number}: expected 3 fields, got '{line}'")
        applied, read, error = (number(field.strip(), path, line_number) for field in fields)
        if applied == 0.0:
            raise InputError(f"{path}:{line_number}: applied current is zero")

        # A log axis would drop a zero or wrong-sign reading without a trace, so stop on it instead.
        if read * applied <= 0.0:
            raise InputError(f"{path}:{line_number}: reading {read:g} A at {applied:g} A "
                             "is zero or of the wrong sign")
        readings.append((applied, read, error))

    positive = sum(1 for applied, _, _ in readings if applied > 0)
    negative = len(readings) - positive
    if positive != READINGS_PER_POLARITY or negative != READINGS_PER_POLARITY:
        raise InputError(f"{path}: expected {READINGS_PER_POLARITY} readings per polarity, "
                         f"got {positive} positive and {negative} negative")
    return readings


def read_noise_terms(path: Path, names) -> dict[str, float]:
    """{name: value} from the 'name = value' lines of a command log, for the given names."""
    found = {}
    for line_number, line in enumerate(read_lines(path), start=1):
        if not line.strip():
            continue
        name, equals, value = line.partition("=")
        name = name.strip()
        if not equals or not name or " " in name:
            raise InputError(f"{path}:{line_number}: not a 'name = value' line: '{line}'")
        if name in found:
            raise InputError(f"{path}:{line_number}: {name} is given twice")
        found[name] = number(value.strip(), path, line_number)

    missing = [name for name in names if name not in found]
    if missing:
        raise InputError(f"{path}: no {', '.join(missing)}")
    return {name: found[name] for name in names}


# Drawing

def pyplot():
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    return plt


def footer(figure, text: str) -> None:
    figure.text(0.99, 0.01, f"{text}. Generated by scripts/plots.py.",
                ha="right", va="bottom", fontsize=7, color="0.4")


def save(figure, path: Path, title: str) -> None:
    figure.savefig(path, dpi=DPI, metadata={"Title": title, "Software": "litint scripts/plots.py"})


def draw_readings(readings: dict, source: str, path: Path) -> None:
    plt = pyplot()
    from matplotlib.lines import Line2D

    figure, (upper, lower) = plt.subplots(2, 1, sharex=True, figsize=SIZE_INCHES,
                                          gridspec_kw={"height_ratios": (3, 2)})
    markers = {True: "o", False: "v"}

    upper.plot([1e-11, 1e-8], [1e-11, 1e-8], color="0.75", linewidth=1, zorder=0)
    for corner in CORNERS:
        for positive in (True, False):
            points = sorted((abs(a), abs(r), e) for a, r, e in readings[corner] if (a > 0) == positive)
            applied = [p[0] for p in points]
            upper.loglog(applied, [p[1] for p in points], linestyle="none",
                         marker=markers[positive], markersize=4, fillstyle="none",
                         color=CORNER_COLOURS[corner])
            lower.semilogx(applied, [p[2] for p in points], marker=markers[positive],
                           markersize=4, fillstyle="none", linewidth=0.8,
                           color=CORNER_COLOURS[corner])

    upper.set_ylabel("|reading| (A)")
    upper.set_title("Reading after trim, 10 pA to 10 nA (real-number model)", fontsize=10)
    upper.grid(True, which="major", color="0.9")
    handles = [Line2D([], [], color=CORNER_COLOURS[c], linewidth=2, label=c) for c in CORNERS]
    handles += [Line2D([], [], color="0.3", marker=markers[p], fillstyle="none", linestyle="none",
                       label="positive" if p else "negative") for p in (True, False)]
    upper.legend(handles=handles, loc="upper left", fontsize=7, ncol=2, frameon=False)

    lower.axhspan(-NONLINEARITY_LIMIT_PCT, NONLINEARITY_LIMIT_PCT, color="0.9", zorder=0,
                  label=f"+/-{NONLINEARITY_LIMIT_PCT:g} % nonlinearity limit (guide)")
    lower.axhline(0.0, color="0.6", linewidth=0.6)
    largest = max(abs(e) for corner in CORNERS for _, _, e in readings[corner])
    span = max(NONLINEARITY_LIMIT_PCT * 1.6, largest * 1.2)
    lower.set_ylim(-span, span)
    lower.set_xlim(7e-12, 1.4e-8)
    lower.set_xlabel("|applied current| (A)")
    lower.set_ylabel("error (%)")
    lower.grid(True, which="major", color="0.9")
    lower.legend(loc="lower left", fontsize=7, frameon=False)

    figure.subplots_adjust(left=0.11, right=0.97, top=0.93, bottom=0.15, hspace=0.08)
    footer(figure, source)
    save(figure, path, "litint reading after trim, model")
    plt.close(figure)


def draw_gain_errors(gains: dict, mismatch: dict, source: str, path: Path) -> None:
    plt = pyplot()

    figure, (left, right) = plt.subplots(1, 2, figsize=SIZE_INCHES,
                                         gridspec_kw={"width_ratios": (3, 1.3)})
    width = 0.8 / len(CORNERS)

    for index, corner in enumerate(CORNERS):
        offsets = [group + (index - (len(CORNERS) - 1) / 2) * width for group in range(len(GAIN_ROWS))]
        bars = left.bar(offsets, [gains[row][corner] for row in GAIN_ROWS], width,
                        color=CORNER_COLOURS[corner], label=corner)
        left.bar_label(bars, fmt="%.2f", fontsize=6, padding=1)
    left.set_xticks(range(len(GAIN_ROWS)), GAIN_LABELS)
    left.set_xlabel("input current")
    left.set_ylabel("reading error after trim (%)")
    left.set_title("Gain error after trim", fontsize=10)
    limit_lines(left, GAIN_LIMIT_PCT, [gains[row][c] for row in GAIN_ROWS for c in CORNERS])
    left.legend(loc="lower left", fontsize=7, ncol=3, frameon=False)

    bars = right.bar(range(len(CORNERS)), [mismatch[c] for c in CORNERS], 0.6,
                     color=[CORNER_COLOURS[c] for c in CORNERS])
    right.bar_label(bars, fmt="%.2f", fontsize=6, padding=1)
    right.set_xticks(range(len(CORNERS)), CORNERS, fontsize=8)
    right.set_ylabel("positive minus negative (%)")
    right.set_title("Polarity mismatch", fontsize=10)
    limit_lines(right, MISMATCH_LIMIT_PCT, list(mismatch.values()))

    figure.subplots_adjust(left=0.09, right=0.98, top=0.92, bottom=0.15, wspace=0.45)
    footer(figure, source)
    save(figure, path, "litint gain errors after trim, transistors")
    plt.close(figure)


def limit_lines(axes, limit: float, values: list[float]) -> None:
    for level in (-limit, limit):
        axes.axhline(level, color="black", linestyle="--", linewidth=0.9)
    axes.axhline(0.0, color="0.6", linewidth=0.6)
    axes.text(0.02, limit, f"limit +/-{limit:g} %", transform=axes.get_yaxis_transform(),
              ha="left", va="bottom", fontsize=7)
    span = max(limit * 1.3, max(abs(v) for v in values) * 1.25)
    axes.set_ylim(-span, span)
    axes.grid(True, axis="y", color="0.9")
    axes.set_axisbelow(True)


def draw_noise_terms(terms: dict, source: str, path: Path) -> None:
    plt = pyplot()

    figure, axes = plt.subplots(figsize=SIZE_INCHES)
    names = [name for name, _ in NOISE_TERMS] + [NOISE_TOTAL]
    labels = [f"{label} ({name[:-3]})" for name, label in NOISE_TERMS] + ["total, rss (irms)"]
    colours = ["tab:blue"] * len(NOISE_TERMS) + ["#4d4d4d"]

    positions = list(range(len(names)))[::-1]
    bars = axes.barh(positions, [terms[name] for name in names], 0.6, color=colours)
    axes.bar_label(bars, fmt="%.1f", fontsize=7, padding=2)
    axes.set_yticks(positions, labels, fontsize=8)
    axes.axvline(NOISE_LIMIT_FA, color="black", linestyle="--", linewidth=0.9)
    axes.text(NOISE_LIMIT_FA, positions[0] + 0.55, f" limit {NOISE_LIMIT_FA:g} fA",
              ha="left", va="center", fontsize=7)
    axes.set_xlim(0, max(max(terms.values()), NOISE_LIMIT_FA) * 1.15)
    axes.set_ylim(-0.6, len(names) - 0.2)
    axes.set_xlabel("input-referred noise of one reading (fA rms)")
    axes.set_title("Noise terms at 100 pA, tt (estimate from .noise)", fontsize=10)
    axes.grid(True, axis="x", color="0.9")
    axes.set_axisbelow(True)

    figure.subplots_adjust(left=0.3, right=0.97, top=0.92, bottom=0.15)
    footer(figure, source)
    save(figure, path, "litint noise terms at 100 pA, estimate from .noise")
    plt.close(figure)


# Command line

def commit_of(run: Path) -> str:
    """The short hash of the commit checked out in the work tree that holds `run`."""
    try:
        done = subprocess.run(["git", "-C", str(run), "rev-parse", "--short", "HEAD"],
                              capture_output=True, text=True, check=True)
    except (OSError, subprocess.CalledProcessError) as exc:
        raise InputError(f"{run}: no commit to name ({exc}); give --commit") from exc
    return done.stdout.strip()


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--run", type=Path, default=DEFAULT_RUN,
                        help=f"signoff run folder (default {DEFAULT_RUN})")
    parser.add_argument("--commit", help="the commit that the run was made on (default: the "
                        "commit checked out where the run folder is)")
    parser.add_argument("--out", type=Path, default=DEFAULT_OUT,
                        help=f"folder for the PNGs (default {DEFAULT_OUT})")
    args = parser.parse_args(argv)

    # Read every input before drawing, so a broken run leaves the committed PNGs as they were.
    run = args.run
    spec = run / "spec"
    gains, gain_netlists = read_values(spec / "values.csv", GAIN_ROWS, CORNERS)
    mismatch, mismatch_netlists = read_values(spec / "values.csv", (MISMATCH_ROW,), CORNERS)
    readings = {c: read_model_readings(spec / "model" / c / "model_readings.csv") for c in CORNERS}
    noise = read_noise_terms(spec / "noise" / "tt" / "command.log",
                             [name for name, _ in NOISE_TERMS] + [NOISE_TOTAL])

    origin = f"signoff run signoff/{run.name}.toml at {args.commit or commit_of(run)}"
    # signoff names the netlists "configured" when signoff/litint.toml sets them, and every leaf
    # has its layout key there
    netlists = ", ".join(sorted(gain_netlists | mismatch_netlists))
    if netlists == "configured":
        netlists = "every leaf extracted"

    args.out.mkdir(parents=True, exist_ok=True)
    draw_readings(readings, f"{origin}, real-number model", args.out / "reading_vs_current.png")
    draw_gain_errors(gains, mismatch[MISMATCH_ROW], f"{origin}, transistors ({netlists})",
                     args.out / "gain_errors.png")
    draw_noise_terms(noise, f"{origin}, transistors, estimate from .noise",
                     args.out / "noise_terms.png")
    for name in ("reading_vs_current.png", "gain_errors.png", "noise_terms.png"):
        print(args.out / name)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except InputError as exc:
        print(f"plots: {exc}", file=sys.stderr)
        sys.exit(1)
