"""Datasheet plots and row table from a sign-off run."""

import csv
import io
import math
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")

import matplotlib.pyplot as plt
import numpy as np
from PIL import Image

from cravel import benches, embed

CORNERS = ("tt", "ss_hot", "ss_cold", "ff_cold")
COLOURS = {"tt": "tab:blue", "ss_hot": "tab:red", "ss_cold": "tab:purple", "ff_cold": "tab:green"}
SIZE = (6.4, 4.2)
DPI = 100
COMMAND_LOG = "command.log"
ROWS_FILE = "datasheet_rows.rst"
FLOOR_DB = -50.0

plt.rcParams.update({"font.size": 8, "axes.grid": True, "grid.alpha": 0.3, "lines.linewidth": 1.2})


class PlotError(ValueError):
    pass


def needed(path, what):
    path = Path(path)
    if not path.is_file():
        raise PlotError(f"{path}: no {what}")
    return path


def save(figure, path):
    # a 64-colour palette keeps each picture near 20 kB, a quarter of the RGBA file
    buffer = io.BytesIO()
    figure.savefig(buffer, format="png", dpi=DPI)
    plt.close(figure)
    buffer.seek(0)
    Image.open(buffer).convert("RGB").quantize(64, method=Image.Quantize.MEDIANCUT).save(path, optimize=True)


# s-parameters and stability

def read_touchstone(path):
    needed(path, "Touchstone file")
    try:
        return embed.read_network(path)
    except embed.EmbedError as error:
        raise PlotError(str(error)) from None


def stability(s):
    """Lower of mu and mu' (Edwards and Sinsky) at each frequency of an (n, 2, 2) S array."""
    s11, s12, s21, s22 = s[:, 0, 0], s[:, 0, 1], s[:, 1, 0], s[:, 1, 1]
    delta = s11 * s22 - s12 * s21
    loop = np.abs(s12 * s21)
    load = (1 - np.abs(s11) ** 2) / (np.abs(s22 - delta * np.conj(s11)) + loop)
    source = (1 - np.abs(s22) ** 2) / (np.abs(s11 - delta * np.conj(s22)) + loop)
    return np.minimum(load, source)


def decibel(values):
    return 20 * np.log10(np.maximum(np.abs(values), 1e-12))


def read_sparam(run):
    wide = {corner: read_touchstone(run / "spec" / "sparam" / corner / "sparam.s2p") for corner in CORNERS}
    band = {corner: read_touchstone(run / "spec" / "sparam" / corner / "band.s2p") for corner in CORNERS}
    return wide, band


def draw_sparam(networks, out):
    wide, band = networks
    figure = plt.figure(figsize=SIZE, layout="constrained")
    grid = figure.add_gridspec(2, 2, width_ratios=(3, 2))
    whole, close, mu = figure.add_subplot(grid[0, 0]), figure.add_subplot(grid[0, 1]), figure.add_subplot(grid[1, :])
    styles = (("S21", (1, 0), "-"), ("S11", (0, 0), "--"), ("S22", (1, 1), ":"))
    for corner in CORNERS:
        colour = COLOURS[corner]
        for axes, network in ((whole, wide[corner]), (close, band[corner])):
            for name, (row, column), style in styles:
                axes.plot(network.f / 1e9, decibel(network.s[:, row, column]), style, color=colour)
        mu.plot(wide[corner].f / 1e9, stability(wide[corner].s), color=colour, label=corner)

    whole.set_ylim(FLOOR_DB, 40)
    whole.set_xlim(0, 200)
    whole.set_ylabel("magnitude (dB)")
    whole.set_xlabel("frequency (GHz)")
    close.set_xlabel("frequency (GHz)")
    close.set_xlim(50, 70)
    close.set_ylim(FLOOR_DB, None)
    for name, _, style in styles:
        whole.plot([], [], style, color="black", label=name)
    whole.legend(loc="upper left")
    mu.axhline(1.0, color="black", linewidth=0.8)
    mu.set_ylim(0.9, 2.0)
    mu.set_xlim(0, 200)
    mu.set_xlabel("frequency (GHz)")
    mu.set_ylabel("lower of mu and mu'")
    mu.legend(loc="upper right", ncols=4)
    save(figure, out / "sparam.png")


# power sweep

LEVEL = re.compile(r"level ([-+]?\d+\.\d+) dBm in, (held|short) (\d+\.\d+) ns: ([-+]?\d+\.\d+) dBm out, "
                   r"gain ([-+]?\d+\.\d+) dB, PAE ([-+]?\d+\.\d+) %")


def read_levels(path):
    """(available dBm, output dBm, gain dB, PAE %) of each level line of the power bench, in input order."""
    needed(path, "power bench log")
    found = []
    for number, line in enumerate(Path(path).read_text(errors="replace").splitlines(), start=1):
        if not line.startswith("level "):
            continue
        match = LEVEL.fullmatch(line.strip())
        if not match:
            raise PlotError(f"{path}, line {number}: not a level line: {line.strip()!r}")
        words = match.groups()
        found.append((float(words[0]), float(words[3]), float(words[4]), float(words[5])))
    reference = max(benches.REFERENCE)
    if not any(level[0] > reference for level in found):
        raise PlotError(f"{path}: {len(found)} level lines and none above the {reference:g} dBm reference")
    return np.array(sorted(found))


def read_power(run):
    # The bench's printed level lines are read, not power.txt, because they are
    # the figures that the sign-off judged and the waveform file is large.
    return {corner: read_levels(run / "spec" / "power" / corner / COMMAND_LOG) for corner in CORNERS}


def draw_power(sweeps, out):
    # the view starts 5 dB below the lowest level above the -60 and -50 dBm
    # reference pair, whose small-signal gain runs in from the left edge
    reference = max(benches.REFERENCE)
    left = min(sweep[sweep[:, 0] > reference, 0].min() for sweep in sweeps.values()) - 5
    right = max(sweep[:, 0].max() for sweep in sweeps.values()) + 2

    figure, panels = plt.subplots(1, 3, figsize=SIZE, sharex=True, layout="constrained")
    for corner, sweep in sweeps.items():
        for axes, column in zip(panels, (2, 1, 3)):
            axes.plot(sweep[:, 0], sweep[:, column], ".-", color=COLOURS[corner], label=corner)
    for axes, column, label in zip(panels, (2, 1, 3), ("gain (dB)", "output power (dBm)", "PAE (%)")):
        shown = np.concatenate([np.append(sweep[sweep[:, 0] >= left, column], np.interp(left, sweep[:, 0], sweep[:, column]))
                                for sweep in sweeps.values()])
        margin = 0.05 * (shown.max() - shown.min()) or 1.0
        axes.set_ylim(shown.min() - margin, shown.max() + margin)
        axes.set_xlim(left, right)
        axes.set_title(label)
        axes.set_xlabel("available input (dBm)")
    panels[0].legend(loc="lower left")
    save(figure, out / "power.png")


# behavioural model

def read_columns(path, names, what):
    """Columns of a csv file whose header is exactly names, as float arrays."""
    needed(path, what)
    with open(path, newline="") as stream:
        rows = list(csv.reader(stream))
    if not rows or [word.strip() for word in rows[0]] != list(names):
        raise PlotError(f"{path}: header is not {','.join(names)}")
    values = []
    for number, row in enumerate(rows[1:], start=2):
        if not row:
            continue
        try:
            numbers = [float(word) for word in row]
        except ValueError:
            raise PlotError(f"{path}, line {number}: not a number in {','.join(row)!r}") from None
        if len(numbers) != len(names) or not all(math.isfinite(value) for value in numbers):
            raise PlotError(f"{path}, line {number}: needs {len(names)} finite numbers")
        values.append(numbers)
    if len(values) < 2:
        raise PlotError(f"{path}: fewer than two data lines")
    return {name: column for name, column in zip(names, np.array(values).T)}


def read_figure(path, name):
    """The one number printed as 'name = number' in a bench log."""
    needed(path, "bench log")
    found = re.findall(rf"^{re.escape(name)} = (\S+)", Path(path).read_text(errors="replace"), re.M)
    if len(found) != 1:
        raise PlotError(f"{path}: {len(found)} lines of {name}, one expected")
    try:
        value = float(found[0])
    except ValueError:
        raise PlotError(f"{path}: {name} = {found[0]} is not a number") from None
    if not math.isfinite(value):
        raise PlotError(f"{path}: {name} = {found[0]} is not finite")
    return value


def read_ampm(run):
    names = ("available_dbm", "output_dbm", "gain_db", "phase_deg")
    return {corner: read_columns(run / "spec" / "model" / corner / "model_curve.csv", names, "model curve")
            for corner in CORNERS}


def draw_ampm(curves, out):
    figure, (gain, phase) = plt.subplots(1, 2, figsize=SIZE, sharex=True, layout="constrained")
    for corner, curve in curves.items():
        gain.plot(curve["output_dbm"], curve["gain_db"], color=COLOURS[corner], label=corner)
        phase.plot(curve["output_dbm"], curve["phase_deg"], color=COLOURS[corner], label=corner)
    gain.set_title("AM-AM")
    gain.set_ylabel("gain (dB)")
    phase.set_title("AM-PM")
    phase.set_ylabel("phase change (degrees)")
    for axes in (gain, phase):
        axes.set_xlabel("output power (dBm)")
    gain.legend(loc="lower left")
    save(figure, out / "ampm.png")


def read_constellation(run):
    folder = run / "spec" / "model" / "tt"
    points = read_columns(folder / "constellation.csv", ("re", "im"), "constellation")
    return points, read_figure(folder / COMMAND_LOG, "evm_db"), read_figure(folder / COMMAND_LOG, "evm_flat_db")


def draw_constellation(record, out):
    points, evm, flat = record
    # the equaliser puts the points on the scale of the sent record, whose grid has unit mean power
    levels = np.arange(-7, 8, 2)
    ideal = (levels[:, None] + 1j * levels[None, :]).ravel() / math.sqrt(42)

    figure, axes = plt.subplots(figsize=(4.8, SIZE[1]), layout="constrained")
    axes.plot(points["re"], points["im"], ".", markersize=1.5, color=COLOURS["tt"])
    axes.plot(ideal.real, ideal.imag, "+", markersize=7, markeredgewidth=0.8, color="black")
    axes.set_aspect("equal")
    axes.set_xlabel("in phase")
    axes.set_ylabel("quadrature")
    axes.set_title(f"64-QAM at tt, EVM {evm:.1f} dB equalised, {flat:.1f} dB flat")
    save(figure, out / "constellation.png")


# row table

TABLE_HEADER = ["Row", "Limit", "Worst", "Unit", "Where", "Least", "Greatest", "Status"]

# rows judged on the behavioural model; every other row of the configured netlist is
# judged on the extracted core
JUDGED = {"evm": "model", "model_op1db": "model", "model_gain": "model against extracted"}


def cells_of(line):
    """Cells of one line of a markdown table, with escaped bars kept as text."""
    text = line.strip()
    if not (text.startswith("|") and text.endswith("|")):
        return None
    return [cell.strip().replace(r"\|", "|") for cell in re.split(r"(?<!\\)\|", text[1:-1])]


def read_spec_table(path):
    needed(path, "specification table")
    lines = [line for line in Path(path).read_text().splitlines() if line.strip()]
    if not lines or cells_of(lines[0]) != TABLE_HEADER:
        raise PlotError(f"{path}: first line is not the sign-off's table header")
    rows = []
    for number, line in enumerate(lines[2:], start=3):
        cells = cells_of(line)
        if cells is None or len(cells) != len(TABLE_HEADER):
            raise PlotError(f"{path}, line {number}: not a row of {len(TABLE_HEADER)} cells")
        rows.append(dict(zip(TABLE_HEADER, cells)))
    if not rows:
        raise PlotError(f"{path}: no rows")
    return rows


def read_values(path):
    """Consecutive groups of values.csv, one (row name, [(where, value, unit, netlist)]) per row."""
    needed(path, "value list")
    with open(path, newline="") as stream:
        lines = list(csv.reader(stream))
    if not lines or lines[0] != ["row", "where", "value", "unit", "netlist"]:
        raise PlotError(f"{path}: header is not row,where,value,unit,netlist")
    groups = []
    for number, line in enumerate(lines[1:], start=2):
        if len(line) != 5:
            raise PlotError(f"{path}, line {number}: {len(line)} fields, 5 expected")
        name, where, value, unit, netlist = line
        try:
            value = float(value)
        except ValueError:
            raise PlotError(f"{path}, line {number}: value {value!r} is not a number") from None
        if not groups or groups[-1][0] != name:
            groups.append((name, []))
        groups[-1][1].append((where, value, unit, netlist))
    return groups


def join_rows(table, groups, source):
    """Each table row with the netlists of its values; rows with a worst figure take the next group in order."""
    joined, remaining = [], list(groups)
    for row in table:
        netlists, name = [], ""
        if row["Worst"]:
            if not remaining:
                raise PlotError(f"{source}: no values for the row {row['Row']!r}")
            name, values = remaining.pop(0)
            numbers = [value for _, value, _, _ in values]
            agrees = (f"{min(numbers):.5g}" == row["Least"] and f"{max(numbers):.5g}" == row["Greatest"]
                      and row["Where"] in [where for where, _, _, _ in values]
                      and {unit for _, _, unit, _ in values} == {row["Unit"]})
            if not agrees:
                raise PlotError(f"{source}: the values of {name} do not match the table row {row['Row']!r}")
            netlists = list(dict.fromkeys(netlist for _, _, _, netlist in values))
        joined.append(row | {"Netlist": ", ".join(netlists), "Name": name})
    if remaining:
        raise PlotError(f"{source}: values of {remaining[0][0]} have no table row")
    return joined


def escaped(text):
    """Text safe in a table cell: markup characters, and an underscore that would end a reference, take a backslash."""
    return re.sub(r"([\\*`|]|_(?=\W|$))", r"\\\1", text)


def rows_text(run):
    spec = run / "spec"
    table = read_spec_table(spec / "table.md")
    groups = read_values(spec / "values.csv")
    rows = join_rows(table, groups, f"{spec / 'table.md'} and values.csv")

    lines = [f".. generated by doc/plots.py from the sign-off run in {run}; do not edit", "",
             ".. list-table::", "   :header-rows: 1", "   :widths: 36 14 12 16 10 12", ""]
    cells = [["Row", "Limit", "Worst", "Where", "Status", "Judged on"]]
    for row in rows:
        unit = f" {row['Unit']}" if row["Unit"] else ""
        worst = f"{row['Worst']}{unit}" if row["Worst"] else ""
        judged = JUDGED.get(row["Name"], "extracted") if row["Netlist"] == "configured" else row["Netlist"]
        cells.append([row["Row"], row["Limit"] + unit * (row["Limit"] != "no limit"), worst,
                      row["Where"], row["Status"], judged])
    for line in cells:
        lines.append(f"   * - {escaped(line[0])}".rstrip())
        lines += [f"     - {escaped(cell)}".rstrip() for cell in line[1:]]
    return "\n".join(lines) + "\n"


# figures at each corner

CORNERS_FILE = "datasheet_corners.rst"
BENCH_LOGS = ("run.log", "post.log", COMMAND_LOG)

# (label, unit, bench, figures, format); two figures make a range
CORNER_FIGURES = [
    ("S21 at 60 GHz", "dB", "sparam", ("s21_db",), "{:.1f}"),
    ("S22 at 60 GHz", "dB", "sparam", ("s22_db",), "{:.1f}"),
    ("S11 at 60 GHz", "dB", "sparam", ("s11_db",), "{:.1f}"),
    ("1 dB band of S21", "GHz", "sparam", ("band_1db_low_ghz", "band_1db_high_ghz"), "{:.1f}"),
    ("3 dB band of S21", "GHz", "sparam", ("band_3db_low_ghz", "band_3db_high_ghz"), "{:.1f}"),
    ("worst S11, 57 to 66 GHz", "dB", "sparam", ("s11_band_worst_db",), "{:.1f}"),
    ("worst S22, 57 to 66 GHz", "dB", "sparam", ("s22_band_worst_db",), "{:.1f}"),
    ("group delay at 60 GHz", "ps", "sparam", ("group_delay_ps",), "{:.1f}"),
    ("driver stage current, quiescent", "mA", "sparam", ("ic_driver_ma",), "{:.1f}"),
    ("power stage current, quiescent", "mA", "sparam", ("ic_power_ma",), "{:.1f}"),
    ("compression at 4 dBm out", "dB", "power", ("compression_db",), "{:.2f}"),
    ("OP1dB", "dBm", "power", ("op1db_dbm",), "{:.1f}"),
    ("peak PAE", "%", "power", ("pae_peak_pct",), "{:.1f}"),
    ("PAE at OP1dB - 8 dB", "%", "power", ("pae_backoff_pct",), "{:.2f}"),
    ("saturated output", "dBm", "power", ("psat_dbm",), "{:.1f}"),
    ("quiescent DC power", "mW", "quiet", ("dc_power_mw",), "{:.1f}"),
    ("OP1dB of the model", "dBm", "model", ("op1db_dbm",), "{:.2f}"),
    ("model gain against the transistors near 4 dBm out", "dB", "model", ("gain_error_signed_db",), "{:+.3f}"),
    ("EVM, 64-QAM at OP1dB - 8 dB, equalised", "dB", "model", ("evm_db",), "{:.1f}"),
    ("EVM after one gain and one delay", "dB", "model", ("evm_flat_db",), "{:.1f}"),
]


def bench_figures(folder):
    """Every 'name = number' line that a bench printed in one corner's folder."""
    folder = Path(folder)
    found = {}
    for name in BENCH_LOGS:
        path = folder / name
        if path.is_file():
            for key, value in re.findall(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)\s*$",
                                         path.read_text(errors="replace"), re.M):
                found[key] = float(value)
    if not found:
        raise PlotError(f"{folder}: no figures in {', '.join(BENCH_LOGS)}")
    return found


def corners_text(run):
    figures = {}
    for _, _, bench, _, _ in CORNER_FIGURES:
        for corner in CORNERS:
            if (bench, corner) not in figures:
                figures[bench, corner] = bench_figures(run / "spec" / bench / corner)
    lines = [f".. generated by doc/plots.py from the sign-off run in {run}; do not edit", "",
             ".. list-table::", "   :header-rows: 1", "   :widths: 40 8 13 13 13 13", "",
             "   * - Figure", "     - Unit"] + [f"     - {corner}" for corner in CORNERS]
    for label, unit, bench, names, form in CORNER_FIGURES:
        lines += [f"   * - {label}", f"     - {unit}"]
        for corner in CORNERS:
            found = figures[bench, corner]
            missing = [name for name in names if name not in found]
            if missing:
                raise PlotError(f"{run / 'spec' / bench / corner}: no {', '.join(missing)}")
            lines.append("     - " + " to ".join(form.format(found[name]) for name in names))
    return "\n".join(lines) + "\n"


def main(arguments):
    if len(arguments) != 2:
        print("usage: python3 -m doc.plots RUN_FOLDER OUT_FOLDER", file=sys.stderr)
        return 2
    run, out = Path(arguments[0]), Path(arguments[1])
    print(f"plots from the run in {run}, into {out}")
    try:
        if not run.is_dir():
            raise PlotError(f"{run}: no run folder")
        rows = rows_text(run)
        drawings = [(draw_sparam, read_sparam(run)), (draw_power, read_power(run)),
                    (draw_ampm, read_ampm(run)), (draw_constellation, read_constellation(run))]
        corners = corners_text(run)
        out.mkdir(parents=True, exist_ok=True)
        for draw, data in drawings:
            draw(data, out)
        (out / ROWS_FILE).write_text(rows)
        (out / CORNERS_FILE).write_text(corners)
    except PlotError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
