#!/usr/bin/env python3
"""Datasheet plots from the run folders of a sign-off run."""
import argparse
import pathlib
import re
import sys
import tomllib

import numpy

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import measure  # noqa: E402
from measure import MeasureError  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parent.parent
ACCESS_LIMIT_NS = 5.0
SPLIT_LIMIT_MV = 90.0
FIGURE_LINE = re.compile(r"^(\w+) = (\S+)$")
LIMITS = ROOT / "signoff" / "cuatracksram.limits.toml"


def bench_runs(roots, bench):
    """Run folders of one bench under the sign-off folders, by corner name; mismatch samples are left out."""
    runs = {}
    for root in roots:
        for folder in sorted(pathlib.Path(root).glob(f"spec/{bench}/*")):
            if folder.is_dir() and "_sample_" not in folder.name:
                runs.setdefault(folder.name, folder)
    if not runs:
        raise MeasureError(f"no run of the {bench} bench under {', '.join(map(str, roots))}")
    return runs


def read_figures_log(path):
    """Figures that a measurement printed as NAME = VALUE lines in its post log."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    figures = {}
    for line in path.read_text().splitlines():
        match = FIGURE_LINE.match(line.strip())
        if match:
            try:
                figures[match[1]] = float(match[2])
            except ValueError:
                raise MeasureError(f"{path}: {line.strip()!r} is not a number") from None
    if not figures:
        raise MeasureError(f"{path}: no figures")
    return figures


def corner_temperatures(path=LIMITS):
    """Each corner's own temperature, from the specification's limits."""
    with open(path, "rb") as stream:
        corners = tomllib.load(stream).get("corner", [])
    if not corners:
        raise MeasureError(f"{path}: no corners")
    return {corner["name"]: corner["temp"] for corner in corners}


def corner_labels(runs, temperatures):
    """A label with its temperature for each run; a run at a corner's own temperature is dropped as a repeat."""
    labels = {}
    for name in runs:
        corner, marker, temperature = name.partition("_temp_")
        if corner not in temperatures:
            raise MeasureError(f"run {name}: {corner} is not a corner of the specification")
        if marker and float(temperature) == temperatures[corner] and corner in runs:
            continue
        labels[name] = f"{corner} {float(temperature if marker else temperatures[corner]):g} C"
    return labels


def corner_figures(runs, names):
    """Each named figure at every corner, in a fixed corner order; a corner missing one is an error."""
    order = ["tt", "slow", "fast", "sf", "fs"]
    ranked = sorted(runs, key=lambda corner: (next((i for i, name in enumerate(order) if corner.startswith(name)), 9), corner))
    table = {}
    for corner in ranked:
        figures = read_figures_log(runs[corner] / "post.log")
        missing = [name for name in names if name not in figures]
        if missing:
            raise MeasureError(f"{runs[corner] / 'post.log'}: no {', '.join(missing)}")
        table[corner] = [figures[name] for name in names]
    return table


def split_trace(waves, word, start, stop, points=240):
    """Smallest data-favouring bitline split (V) over the columns on a time grid."""
    times = numpy.linspace(start, stop, points)
    return times, numpy.array([measure.split_at(waves, word, time) for time in times])


def read_events(waves, accesses, case):
    """Clock edge, replica trip and SAE edge of the read with the given case name."""
    vdd = measure.supply(waves)
    for index, access in enumerate(accesses):
        if access["kind"] == "R" and access["case"] == case:
            end = measure.next_clock(accesses, index)
            clock = measure.crossing(waves, "clk", vdd / 2, access["clock"] - 0.5e-9, end, True)
            sense = measure.crossing(waves, "sae", vdd / 2, access["clock"], end, True) if clock else None
            trip = measure.crossing(waves, "rbl", vdd / 2, access["clock"], sense, False) if sense else None
            if None in (clock, sense, trip):
                raise MeasureError(f"read {case}: no clock edge, SAE edge or replica trip")
            return access, clock, trip, sense
    raise MeasureError(f"the access table has no read named {case}")


def plot_read(plt, folder, table, path):
    waves = measure.read_waves(folder / "track.txt")
    accesses = measure.read_accesses(table)
    figure, axes = plt.subplots(1, 2, figsize=(9, 3.6), sharey=True)
    for axis, case, title in zip(axes, ["nostep", "+row_wl"], ["No step", "Row ground +100 mV at the wordline"]):
        access, clock, trip, sense = read_events(waves, accesses, case)
        word = int(access["expected"], 16)
        falling = next(bit for bit in range(measure.BITS) if (word >> bit) & 1)
        inside = (waves["time"] >= clock - 0.2e-9) & (waves["time"] <= sense + 0.4e-9)
        time = (waves["time"][inside] - clock) * 1e9
        for name, label, style in [(f"wl{access['word']}", f"WL{access['word']}", "k:"),
                                   (f"vssr{access['word']}", f"VSSR{access['word']}", "C7-"),
                                   (f"bl{falling}", f"BL{falling}", "C0-"), (f"blb{falling}", f"BLB{falling}", "C0--"),
                                   ("rbl", "RBL", "C3-"), ("sae", "SAE", "C2-")]:
            axis.plot(time, measure.wave(waves, name)[inside], style, label=label, linewidth=1.2)
        for moment, label in [(trip, "trip"), (sense, "SAE")]:
            axis.axvline((moment - clock) * 1e9, color="0.6", linewidth=0.8)
            axis.text((moment - clock) * 1e9, 1.27, label, ha="center", fontsize=8)
        split = measure.split_at(waves, word, sense) * 1e3
        axis.set_title(f"{title}\nsplit at SAE {split:.0f} mV", fontsize=9)
        axis.set_xlabel("time from CLK (ns)")
        axis.set_ylim(-0.05, 1.35)
        axis.grid(alpha=0.3)
    axes[0].set_ylabel("V")
    axes[1].legend(fontsize=8, loc="lower left")
    figure.tight_layout()
    figure.savefig(path, dpi=90)
    plt.close(figure)


def plot_corners(plt, runs, path):
    labels = corner_labels(runs, corner_temperatures())
    table = corner_figures({name: runs[name] for name in labels}, ["access_ns", "split_mv"])
    corners = [labels[name] for name in table]
    access = [values[0] for values in table.values()]
    split = [values[1] for values in table.values()]
    figure, axes = plt.subplots(1, 2, figsize=(9, 3.4))
    axes[0].bar(corners, access, color="C0")
    axes[0].axhline(ACCESS_LIMIT_NS, color="C3", linewidth=1, label="limit at slow")
    axes[0].set_ylabel("access time (ns)")
    axes[1].bar(corners, split, color="C2")
    axes[1].axhline(SPLIT_LIMIT_MV, color="C3", linewidth=1, label="limit")
    axes[1].set_ylabel("split at SAE under the steps (mV)")
    for axis, values, form, limit in [(axes[0], access, "{:.2f}", ACCESS_LIMIT_NS),
                                      (axes[1], split, "{:.0f}", SPLIT_LIMIT_MV)]:
        for index, value in enumerate(values):
            axis.text(index, value, form.format(value), ha="center", va="bottom", fontsize=8)
        axis.tick_params(axis="x", labelsize=8, rotation=20)
        # Head room above the limit and the tallest bar keeps the legend off the bars' labels.
        axis.set_ylim(0, 1.25 * max([limit] + values))
        axis.legend(fontsize=8, loc="upper right")
        axis.grid(axis="y", alpha=0.3)
    figure.tight_layout()
    figure.savefig(path, dpi=90)
    plt.close(figure)


def plot_ksel(plt, folder, table, path):
    waves = measure.read_waves(folder / "ksel.txt")
    accesses = measure.read_accesses(table)
    figure, axis = plt.subplots(figsize=(6, 3.6))
    for colour, k in zip(["C0", "C1", "C2"], [2, 4, 8]):
        access, clock, trip, sense = read_events(waves, accesses, f"k{k}_checkerboard")
        word = int(access["expected"], 16)
        times, split = split_trace(waves, word, clock, sense + 0.3e-9)
        at_trip, at_sense = (measure.split_at(waves, word, moment) * 1e3 for moment in (trip, sense))
        axis.plot((times - clock) * 1e9, split * 1e3, color=colour,
                  label=f"k = {k}: {at_trip:.0f} mV at the trip, {at_sense:.0f} mV at SAE")
        axis.plot((trip - clock) * 1e9, at_trip, "o", color=colour)
        axis.plot((sense - clock) * 1e9, at_sense, "s", color=colour)
    axis.plot([], [], "ko", label="replica trip")
    axis.plot([], [], "ks", label="SAE")
    axis.set_xlabel("time from CLK (ns)")
    axis.set_ylabel("smallest bitline split (mV)")
    axis.set_title(f"Read of word 9 at {folder.name}", fontsize=9)
    axis.legend(fontsize=8, loc="upper left")
    axis.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(path, dpi=90)
    plt.close(figure)


def pick(runs, corner):
    """The run at a corner, or its one run at a named temperature or supply."""
    if corner in runs:
        return runs[corner]
    near = [name for name in runs if name.startswith(corner + "_")]
    if len(near) != 1:
        raise MeasureError(f"no single run at {corner} among {', '.join(sorted(runs))}")
    return runs[near[0]]


def pyplot():
    """Matplotlib's pyplot on the file-only backend."""
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot as module
    return module


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("roots", nargs="*", default=[str(ROOT / "build/signoff/cuatracksram")],
                        help="sign-off folders holding spec/BENCH/CORNER (default: the whole run's)")
    parser.add_argument("--out", default=str(ROOT / "build/plots"))
    args = parser.parse_args(argv)
    out = pathlib.Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    try:
        plotter = pyplot()
    except ImportError as error:
        print(f"plot: {error}", file=sys.stderr)
        return 1
    try:
        jobs = [("read_waveforms.png", lambda path: plot_read(plotter, pick(bench_runs(args.roots, "track"), "tt"),
                                                            ROOT / "bench/track.csv", path)),
                ("access_corners.png", lambda path: plot_corners(plotter, bench_runs(args.roots, "read"), path)),
                ("ksel_split.png", lambda path: plot_ksel(plotter, pick(bench_runs(args.roots, "ksel"), "slow"),
                                                          ROOT / "bench/ksel.csv", path))]
        for name, job in jobs:
            print(f"plotting {out / name}")
            job(out / name)
    except MeasureError as error:
        print(f"plot: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
