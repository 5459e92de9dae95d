#!/usr/bin/env python3
# Datasheet plots from a sign-off run

import argparse
import csv
import decimal
import math
import re
import sys
import tomllib
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

USAGE = "plots.py --commit HASH RUN [RUN ...]"
DOC = Path(__file__).resolve().parent
LIMITS = DOC.parent / "signoff" / "katladdersar.limits.toml"
SAMPLE_RATE_KHZ = 500.0
CODES = 1024
RECORD_LENGTH = 4096
LARGEST_KB = 80
NUMBER = r"[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?"
COLUMNS = {
    "name": ("row", "spec"),
    "corner": ("where", "corner"),
    "value": ("value",),
    "view": ("netlist", "view"),
}


class Missing(Exception):
    pass


class Refused(Exception):
    pass


# Run folders

def read_values(folder):
    path = folder / "spec" / "values.csv"
    if not path.is_file():
        raise Refused(f"{path}: no such file")
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        header = reader.fieldnames or []
        names = {}
        for key, choices in COLUMNS.items():
            found = [column for column in choices if column in header]
            if not found:
                raise Refused(f"{path}: no {' or '.join(choices)} column in {header}")
            names[key] = found[0]
        rows = []
        for number, record in enumerate(reader, start=2):
            if None in record or any(record[column] is None for column in header):
                raise Refused(f"{path}:{number}: unreadable row")
            row = {key: record[column].strip() for key, column in names.items()}
            row["sample"] = None
            match = re.fullmatch(r"(\S+) sample (\d+)", row["corner"])
            if match:
                row["corner"], row["sample"] = match.group(1), int(match.group(2))
            elif record.get("sample", "").strip():
                row["sample"] = int(record["sample"])
            row["source"] = path
            rows.append(row)
    return rows


def split_sample(name):
    match = re.fullmatch(r"(.+)_sample_(\d+)", name)
    if match:
        return match.group(1), int(match.group(2))
    return name, None


def bench_runs(folders, bench):
    runs = {}
    for folder in folders:
        top = folder / "spec" / bench
        if not top.is_dir():
            continue
        for entry in sorted(top.iterdir()):
            if not entry.is_dir():
                continue
            if (entry / "run.log").is_file() or (entry / "command.log").is_file():
                leaves = [(split_sample(entry.name), entry)]
            else:
                # Sample folders one level below the corner
                leaves = []
                for inner in sorted(entry.iterdir()):
                    digits = re.search(r"(\d+)$", inner.name)
                    if inner.is_dir() and digits:
                        leaves.append(((entry.name, int(digits.group(1))), inner))
            for key, path in leaves:
                if key in runs:
                    raise Refused(f"{bench} {key} is in both {runs[key]} and {path}")
                runs[key] = path
    if not runs:
        raise Missing(f"no {bench} runs under {', '.join(str(folder) for folder in folders)}")
    return runs


def need(path):
    if not path.is_file():
        raise Missing(f"{path}: no such file")
    return path


def read_figures(path):
    figures = {}
    for line in need(path).read_text(errors="replace").splitlines():
        match = re.fullmatch(r"\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*", line)
        if not match:
            continue
        if not re.fullmatch(NUMBER, match.group(2)):
            raise Refused(f"{path}: '{match.group(1)}' has no number: {match.group(2)}")
        figures[match.group(1).lower()] = match.group(2)
    return figures


def printed(figures, name, path):
    if name not in figures:
        raise Refused(f"{path}: no {name} line")
    return figures[name]


def value_of(figures, name, path):
    return float(printed(figures, name, path))


def rows_of(values, name):
    rows = [row for row in values if row["name"] == name]
    if not rows:
        raise Missing(f"no {name} rows in values.csv")
    return rows


def same(computed, text):
    # Allow half a unit in the last printed digit
    exponent = decimal.Decimal(text).as_tuple().exponent
    return abs(computed - float(text)) <= 0.5 * 10.0 ** exponent * (1 + 1e-9) + 1e-15


def check(computed, text, where, what):
    if not same(computed, text):
        raise Refused(f"{what} is {computed:.6g} here but {text} in {where}")


def check_row(computed, row, what):
    check(computed, row["value"], row["source"], what)


def view_of(rows):
    # signoff marks a run "schematic" when any of its cells is, and every bench
    # plotted here runs the extracted ladder and summing node
    names = {"schematic": "extracted ladder and summing node, other blocks schematic"}
    views = sorted({names.get(row["view"], row["view"]) for row in rows})
    return ", ".join(views)


def corner_order():
    corners = [corner["name"] for corner in tomllib.loads(LIMITS.read_text())["corner"]]
    return lambda corner: (corners.index(corner) if corner in corners else len(corners), corner)


def spec_row(name):
    for spec in tomllib.loads(LIMITS.read_text())["spec"]:
        if spec["name"] == name:
            return spec
    raise Refused(f"{LIMITS}: no {name} row")


def limit(name):
    return spec_row(name)["max"]


# Figure helpers

def new_figure(rows=1):
    figure, axes = plt.subplots(rows, 1, figsize=(6.4, 4.0), dpi=100, sharex=True)
    return figure, axes


def stamp(figure, bench, corners, view, commit):
    text = f"bench {bench}, {corners}, view {view}, commit {commit}"
    figure.text(0.995, 0.005, text, ha="right", va="bottom", fontsize=6, color="0.4")


def save(figure, name):
    path = DOC / name
    partial = path.with_name(path.stem + ".partial.png")
    figure.savefig(partial, dpi=100, metadata={"Software": None}, pil_kwargs={"optimize": True})
    plt.close(figure)
    size = partial.stat().st_size
    if size > LARGEST_KB * 1024:
        partial.unlink()
        raise Refused(f"{name} is {size / 1024:.0f} kB, over {LARGEST_KB} kB")
    partial.replace(path)
    print(f"plots: wrote {path.relative_to(DOC.parent)} ({size / 1024:.1f} kB)")


# DNL and INL

def read_transfer(path):
    currents = []
    for line in need(path).read_text().splitlines():
        line = line.strip()
        if not line or line.startswith("#"):
            continue
        match = re.fullmatch(rf"({NUMBER})\s+({NUMBER})", line)
        if not match:
            raise Refused(f"{path}: unreadable line: {line}")
        if float(match.group(1)) != len(currents):
            raise Refused(f"{path}: code {match.group(1)} where {len(currents)} was expected")
        currents.append(float(match.group(2)))
    if len(currents) != CODES:
        raise Refused(f"{path}: {len(currents)} codes where {CODES} were expected")
    return np.array(currents)


def dnl_inl(currents):
    step = (currents[-1] - currents[0]) / (len(currents) - 1)
    if step == 0:
        raise Refused("the transfer is flat")
    inl = (currents - currents[0] - np.arange(len(currents)) * step) / step
    dnl = np.diff(currents) / step - 1.0
    return dnl, inl


def plot_dnl_inl(folders, values, commit):
    runs = bench_runs(folders, "linearity")
    dnl_rows = rows_of(values, "dnl")
    inl_rows = rows_of(values, "inl")

    # Pick the sample with the largest DNL
    worst = max(dnl_rows, key=lambda row: float(row["value"]))
    corner, sample = worst["corner"], worst["sample"]
    key = (corner, sample)
    if key not in runs:
        raise Missing(f"no linearity run for {corner} sample {sample}")
    print(f"plots: worst DNL {worst['value']} LSB at {corner} sample {sample}")

    # Recompute it from the transfer
    dnl, inl = dnl_inl(read_transfer(runs[key] / "transfer.txt"))
    check_row(np.abs(dnl).max(), worst, f"DNL of {corner} sample {sample}")
    inl_row = [row for row in inl_rows if (row["corner"], row["sample"]) == key]
    if len(inl_row) != 1:
        raise Refused(f"{len(inl_row)} inl rows for {corner} sample {sample} in values.csv")
    check_row(np.abs(inl).max(), inl_row[0], f"INL of {corner} sample {sample}")

    figure, (top, bottom) = new_figure(2)
    codes = np.arange(CODES)
    for axes, data, x, name, bound, row in (
        (top, dnl, codes[1:], "DNL", limit("dnl"), worst),
        (bottom, inl, codes, "INL", limit("inl"), inl_row[0]),
    ):
        peak = int(np.argmax(np.abs(data)))
        axes.plot(x, data, linewidth=0.7, color="C0", label=f"{name}, peak {row['value']} LSB at code {x[peak]}")
        axes.axhline(bound, color="C3", linestyle="--", linewidth=0.9, label=f"limit \u00b1{bound} LSB")
        axes.axhline(-bound, color="C3", linestyle="--", linewidth=0.9)
        axes.set_ylabel(f"{name} (LSB)")
        reach = max(1.25 * bound, 1.1 * float(np.abs(data).max()))
        axes.set_ylim(-reach, reach)
        axes.legend(loc="lower left", bbox_to_anchor=(0.0, 1.0), fontsize=7, ncol=2, frameon=False,
                    borderaxespad=0.1)
        axes.grid(True, linewidth=0.3)
    bottom.set_xlabel("Code")
    bottom.set_xlim(0, CODES - 1)
    figure.suptitle(f"Ladder DNL and INL, endpoint fit, worst sample ({corner} sample {sample})", fontsize=10)
    figure.tight_layout(rect=(0, 0.03, 1, 1), h_pad=1.5)
    stamp(figure, "linearity", f"corner {corner} sample {sample}", view_of([worst]), commit)
    save(figure, "dnl_inl.png")


# Model spectrum

def read_record(path):
    text = need(path).read_text()
    if not text.endswith("\n"):
        raise Refused(f"{path}: the last line has no newline")
    codes = []
    for number, line in enumerate(text.splitlines(), start=1):
        line = line.strip()
        if not line or line.startswith("#"):
            continue
        match = re.fullmatch(r"(\d+)\s+(-?\d+)", line)
        if not match:
            raise Refused(f"{path}:{number}: unreadable line: {line}")
        if int(match.group(1)) != len(codes):
            raise Refused(f"{path}:{number}: index {match.group(1)} where {len(codes)} was expected")
        code = int(match.group(2))
        if not 0 <= code < CODES:
            raise Refused(f"{path}:{number}: code {code} is outside 0 to {CODES - 1}")
        codes.append(code)
    if len(codes) != RECORD_LENGTH:
        raise Refused(f"{path}: {len(codes)} codes where {RECORD_LENGTH} were expected")
    return np.array(codes, dtype=float)


def plot_model_spectrum(folders, values, commit):
    runs = bench_runs(folders, "model")

    # Pick the corner with the lowest SNDR
    worst = min(rows_of(values, "sndr"), key=lambda row: float(row["value"]))
    corner = worst["corner"]
    if (corner, None) not in runs:
        raise Missing(f"no model run for {corner}")
    folder = runs[(corner, None)]
    log = folder / "command.log"
    figures = read_figures(log)
    print(f"plots: lowest SNDR {worst['value']} dB at {corner}")

    # One-sided power per bin, rectangular window, as the sign-off measure takes it
    codes = read_record(folder / "record.txt")
    count = len(codes)
    power = np.abs(np.fft.rfft(codes)) ** 2 / count**2
    power[1:-1] *= 2.0
    full_scale = 2.0 ** (2 * 10 - 3)
    dbfs = 10.0 * np.log10(np.maximum(power, 1e-30) / full_scale)

    # Hold the spectrum to the logged figures
    tone = int(value_of(figures, "tone_bin", log))
    rest = power.sum() - power[0] - power[tone]
    sndr = 10.0 * math.log10(power[tone] / rest)
    check(sndr, printed(figures, "sndr_db", log), log, "SNDR")
    check(dbfs[tone], printed(figures, "tone_dbfs", log), log, "tone level")
    check_row(sndr, worst, f"SNDR at {corner}")

    figure, axes = new_figure()
    bins = np.arange(1, len(power))
    axes.plot(bins * SAMPLE_RATE_KHZ / count, dbfs[1:], linewidth=0.6, color="C0")
    axes.set_xlabel("Frequency (kHz)")
    axes.set_ylabel("Power (dBFS)")
    axes.set_xlim(0, SAMPLE_RATE_KHZ / 2)
    axes.set_ylim(10 * math.floor(dbfs[1:].min() / 10) - 10, 5)
    axes.grid(True, linewidth=0.3)
    axes.set_title(f"Real-number model, {count}-point spectrum at {corner}", fontsize=10)
    summary = (
        f"tone {tone * SAMPLE_RATE_KHZ / count:.2f} kHz, {value_of(figures, 'tone_dbfs', log):.2f} dBFS\n"
        f"SNDR {printed(figures, 'sndr_db', log)} dB\n"
        f"ENOB {printed(figures, 'enob_bits', log)} bits\n"
        f"SFDR {printed(figures, 'sfdr_db', log)} dB\n"
        f"THD {printed(figures, 'thd_db', log)} dB"
    )
    axes.text(0.98, 0.96, summary, transform=axes.transAxes, ha="right", va="top", fontsize=8,
              bbox={"facecolor": "white", "edgecolor": "0.7", "linewidth": 0.5})
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    stamp(figure, "model", f"corner {corner}", f"model ({view_of([worst])} block parameters)", commit)
    save(figure, "model_spectrum.png")


# Level error and supply over the corners

def plot_corners(folders, values, commit):
    runs = bench_runs(folders, "convert")
    rows = {row["corner"]: row for row in rows_of(values, "convert")}
    supply_rows = {row["corner"]: row for row in values if row["name"] == "supply"}
    corners = sorted((corner for corner, sample in runs), key=corner_order())

    errors, currents = [], []
    for corner in corners:
        folder = runs[(corner, None)]
        error = value_of(read_figures(folder / "post.log"), "level_error_lsb", folder / "post.log")
        current = value_of(read_figures(folder / "run.log"), "supply_ma", folder / "run.log")
        if corner not in rows:
            raise Missing(f"no convert row for {corner} in values.csv")
        check_row(error, rows[corner], f"level error at {corner}")
        if corner in supply_rows:
            check_row(current, supply_rows[corner], f"supply current at {corner}")
        errors.append(error)
        currents.append(current)
    print(f"plots: convert at {', '.join(corners)}")

    figure, (left, right) = plt.subplots(1, 2, figsize=(6.4, 4.0), dpi=100)
    places = np.arange(len(corners))
    for axes, data, color, text in ((left, errors, "C0", "{:.2f}"), (right, currents, "C1", "{:.3f}")):
        bars = axes.bar(places, data, width=0.6, color=color)
        axes.bar_label(bars, [text.format(value) for value in data], label_type="center", fontsize=8,
                       color="white")
        axes.set_xticks(places, corners, fontsize=8)
        axes.set_xlabel("Corner")
        axes.grid(True, axis="y", linewidth=0.3)
    level_limit = limit("convert")
    left.axhline(level_limit, color="C3", linestyle="--", linewidth=0.9, label=f"limit {level_limit} LSB")
    left.set_ylabel("Level error (LSB)")
    left.set_ylim(0, 1.3 * max(level_limit, max(errors)))
    left.set_title("Level error", fontsize=10)
    left.legend(loc="upper left", fontsize=7)

    # Draw the supply limit over the corners it holds at
    supply_limit = limit("supply")
    supply_corners = spec_row("supply").get("corners", corners)
    held = [corners.index(corner) for corner in supply_corners if corner in corners]
    for place in held:
        right.hlines(supply_limit, place - 0.4, place + 0.4, color="C3", linestyle="--", linewidth=0.9,
                     label=f"limit {supply_limit} mA at {', '.join(supply_corners)}" if place == held[0] else None)
    right.set_ylabel("Supply current (mA)")
    right.set_ylim(0, 1.3 * max(supply_limit, max(currents)))
    right.set_title("Supply current at 500 kS/s", fontsize=10)
    if held:
        right.legend(loc="upper left", fontsize=7)

    figure.tight_layout(rect=(0, 0.03, 1, 1))
    stamp(figure, "convert", "corners " + ", ".join(corners), view_of(rows[corner] for corner in corners), commit)
    save(figure, "corners.png")


# Noise shares

def read_shares(path):
    shares = {}
    for line in need(path).read_text(errors="replace").splitlines():
        match = re.fullmatch(rf"(\w+) share in rms LSB: (\S+) ({NUMBER})\s*", line)
        if match:
            shares.setdefault(match.group(1), []).append((match.group(2), float(match.group(3))))
    return shares


def code_name(name):
    code = name.removeprefix("noise_").removesuffix("_lsb")
    return "mid-scale" if code == "mid" else code


def plot_noise_shares(folders, values, commit):
    runs = bench_runs(folders, "comparator_noise")
    rows = {row["corner"]: row for row in rows_of(values, "comparator_noise")}
    corners = sorted((corner for corner, sample in runs), key=corner_order())

    # Take the shares of the code that sets noise_lsb
    groups = []
    for corner in corners:
        log = runs[(corner, None)] / "run.log"
        figures = read_figures(log)
        total = value_of(figures, "noise_lsb", log)
        shares = read_shares(log)
        matches = [name for name in shares if name in figures and float(figures[name]) == total]
        if not matches:
            raise Refused(f"{log}: no share list whose total is noise_lsb = {total}")
        if corner not in rows:
            raise Missing(f"no comparator_noise row for {corner} in values.csv")
        check_row(total, rows[corner], f"noise at {corner}")
        largest = sorted(shares[matches[0]], key=lambda share: -share[1])[:5]
        if len(largest) != 5:
            raise Refused(f"{log}: {len(largest)} shares of {matches[0]} where 5 were expected")
        groups.append((corner, matches[0], largest, total))
        print(f"plots: noise at {corner} {total} LSB rms from {matches[0]}")

    figure, axes = new_figure()
    labels, places, position = [], [], 0.0
    for index, (corner, name, largest, total) in enumerate(groups):
        color = f"C{index}"
        for device, value in largest:
            axes.barh(position, value, height=0.8, color=color)
            labels.append(device)
            places.append(position)
            position += 1
        axes.barh(position, total, height=0.8, color=color, hatch="////", edgecolor="white",
                  label=f"{corner}, {code_name(name)}")
        axes.text(total, position, f" {total:.2f}", va="center", fontsize=7)
        labels.append("total")
        places.append(position)
        position += 1.8
    noise_limit = limit("comparator_noise")
    axes.axvline(noise_limit, color="C3", linestyle="--", linewidth=0.9, label=f"limit {noise_limit} LSB (total)")
    axes.set_yticks(places, labels, fontsize=6)
    axes.invert_yaxis()
    axes.set_xlabel("Noise (LSB rms)")
    axes.set_xlim(0, 1.15 * max(group[3] for group in groups))
    axes.grid(True, axis="x", linewidth=0.3)
    axes.legend(loc="upper left", bbox_to_anchor=(1.01, 1.0), fontsize=7, title="Corner, code",
                title_fontsize=7)
    axes.set_title("Comparator input noise, five largest device shares", fontsize=10)
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    stamp(figure, "comparator_noise", "corners " + ", ".join(corners),
          view_of(rows[corner] for corner in corners), commit)
    save(figure, "noise_shares.png")


PLOTS = (
    ("dnl_inl.png", plot_dnl_inl),
    ("model_spectrum.png", plot_model_spectrum),
    ("corners.png", plot_corners),
    ("noise_shares.png", plot_noise_shares),
)


def main():
    parser = argparse.ArgumentParser(usage=USAGE, description="Draw the datasheet plots into doc/ "
                                     "from one sign-off run folder, or from several that share its layout.")
    parser.add_argument("--commit", required=True, help="commit that the run was made from")
    parser.add_argument("runs", nargs="+", metavar="RUN", type=Path, help="folder that holds spec/values.csv")
    options = parser.parse_args()

    # Read every values.csv
    try:
        values = []
        for folder in options.runs:
            print(f"plots: reading {folder}")
            values.extend(read_values(folder))
    except Refused as reason:
        print(f"plots: {reason}", file=sys.stderr)
        return 1

    # Draw each plot, skipping those without input
    failed = []
    for name, plot in PLOTS:
        try:
            plot(options.runs, values, options.commit)
        except Missing as reason:
            print(f"plots: {name} skipped, input missing: {reason}", file=sys.stderr)
            failed.append(name)
        except Refused as reason:
            print(f"plots: {name} not drawn: {reason}", file=sys.stderr)
            failed.append(name)
        plt.close("all")
    if failed:
        print(f"plots: {len(failed)} of {len(PLOTS)} not drawn: {', '.join(failed)}", file=sys.stderr)
        return 1
    print("plots: done")
    return 0


if __name__ == "__main__":
    sys.exit(main())
