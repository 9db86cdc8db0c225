"""Plots of the datasheet."""

import argparse
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from lysdelta.datasheet import ReportError  # noqa: E402
from lysdelta.measure import MeasureError  # noqa: E402
from lysdelta.tone_record import read_spectrum  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
SIZE = (5.6, 3.2)
DPI = 100
CORNERS = ("tt", "slow", "fast")
FRACTIONS = {"quarter": 0.25, "half": 0.5, "three_quarter": 0.75}


def run_corner(run, corners=CORNERS):
    """The corner that a run folder's path under spec/BENCH starts with."""
    found = re.match(rf"({'|'.join(map(re.escape, corners))})(?![A-Za-z0-9])", run)
    if not found:
        raise ReportError(f"run {run} names no corner of {', '.join(corners)}")
    return found.group(1)


def bench_figures(folder, bench, name, corners=CORNERS):
    """{run: value} of a figure that a bench printed as 'name = value' in a signoff run folder.

    A run is a folder under spec/BENCH holding run.log, post.log or, for a command bench, command.log,
    named by its corner and, for a mismatch sample, _sample_N after it.
    """
    base = Path(folder) / "spec" / bench
    logs = ("run.log", "post.log", "command.log")
    runs = sorted({path.parent for pattern in logs for path in base.glob(f"*/{pattern}")})
    if not runs:
        raise ReportError(f"{base} holds no run of the {bench} bench")
    pattern = re.compile(rf"^{re.escape(name)} = (\S+)\s*$", re.M)
    found = {}
    for run in runs:
        key = run.relative_to(base).as_posix()
        run_corner(key, corners)
        texts = [path.read_text(errors="replace") for path in (run / name for name in logs) if path.is_file()]
        matches = [match for text in texts for match in pattern.findall(text)]
        if len(matches) > 1:
            raise ReportError(f"{run} prints {name} {len(matches)} times")
        if matches:
            try:
                found[key] = float(matches[0])
            except ValueError:
                raise ReportError(f"{run}: {name} = {matches[0]} is not a number") from None
    return found


def by_corner(found, corners=CORNERS):
    """Split bench_figures' result into nominal values and sample lists per corner."""
    nominal, samples = {}, {}
    for run, value in found.items():
        corner = run_corner(run, corners)
        if run == corner:
            nominal[corner] = value
        else:
            samples.setdefault(corner, []).append(value)
    return nominal, samples


def save(figure, path):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.tight_layout()
    figure.savefig(path, dpi=DPI)
    plt.close(figure)
    print(f"wrote {path} ({path.stat().st_size // 1024} kB)", flush=True)


def spectrum_plot(transistor_csv, model_csv, path, caption):
    """The transistors' in-band spectrum beside the model's, one bar pair a bin."""
    ours_frequency, ours = read_spectrum(transistor_csv)
    model_frequency, model = read_spectrum(model_csv)
    if ours_frequency.size != model_frequency.size or not np.allclose(ours_frequency, model_frequency):
        raise MeasureError(f"{transistor_csv} and {model_csv} hold different bins")

    # draw both spectra from a floor
    floor = 10 * np.floor(min(np.min(ours[np.isfinite(ours)]), np.min(model[np.isfinite(model)])) / 10) - 10
    figure, axes = plt.subplots(figsize=SIZE)
    width = 0.4 * (ours_frequency[1] - ours_frequency[0]) / 1e3
    for offset, values, label in ((-width / 2, ours, "transistors"), (width / 2, model, "model")):
        shown = np.where(np.isfinite(values), values, floor)
        axes.bar(ours_frequency / 1e3 + offset, shown - floor, width, bottom=floor, label=label)
    axes.set_xlabel("frequency (kHz)")
    axes.set_ylabel("power (dBFS)")
    axes.set_ylim(floor, 0)
    axes.set_title(caption, fontsize=9)
    axes.legend(fontsize=8)
    axes.grid(alpha=0.3)
    save(figure, path)


def density_plot(folder, path, caption):
    """Measured mean density against input level, with the ideal line."""
    figure, axes = plt.subplots(figsize=SIZE)
    axes.plot([0, 1], [0, 1], color="grey", linewidth=1, label="ideal")
    measured = {name: by_corner(bench_figures(folder, "modulator", f"{name}_density"))[0] for name in FRACTIONS}
    points = 0
    for marker, corner in zip("os^", CORNERS):
        pairs = [(FRACTIONS[name], measured[name][corner]) for name in FRACTIONS if corner in measured[name]]
        if pairs:
            axes.plot(*zip(*pairs), marker, label=corner)
            points += len(pairs)
    if not points:
        plt.close(figure)
        raise ReportError(f"{folder} holds no density printed by the modulator bench")
    axes.set_xlabel("input (fraction of full scale)")
    axes.set_ylabel("mean density of BS")
    axes.set_xlim(0, 1)
    axes.set_ylim(0, 1)
    axes.set_title(caption, fontsize=9)
    axes.legend(fontsize=8)
    axes.grid(alpha=0.3)
    save(figure, path)


def code_plot(folder, path, caption):
    """Final header code at each corner, nominal and over the mismatch seeds."""
    nominal, samples = by_corner(bench_figures(folder, "calibration", "trim_code"))
    if not nominal and not samples:
        raise ReportError(f"{folder} holds no trim_code printed by the calibration bench")
    figure, axes = plt.subplots(figsize=SIZE)
    labels = {"seeds": "mismatch seeds", "nominal": "nominal"}
    for index, corner in enumerate(CORNERS):
        codes = samples.get(corner, [])
        if codes:
            spread = np.linspace(-0.15, 0.15, len(codes))
            axes.plot(index + spread, codes, ".", color="tab:blue", alpha=0.6, label=labels.pop("seeds", None))
        if corner in nominal:
            axes.plot(index, nominal[corner], "D", color="tab:red", label=labels.pop("nominal", None))
    axes.set_xticks(range(len(CORNERS)), CORNERS)
    axes.set_ylabel("header code")
    axes.set_ylim(0, 63)
    axes.set_title(caption, fontsize=9)
    axes.legend(fontsize=8)
    axes.grid(alpha=0.3)
    save(figure, path)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Draw the datasheet's plots.")
    parser.add_argument("--signoff", default=ROOT / "build/signoff/lysdelta", type=Path,
                        help="folder of a finished signoff run of signoff/lysdelta.toml")
    parser.add_argument("--transistors", default=ROOT / "build/spectrum_fast_transistors.csv", type=Path)
    parser.add_argument("--model", default=ROOT / "build/spectrum_fast_model.csv", type=Path)
    parser.add_argument("--run", required=True, help="the run that made the figures, for the captions")
    parser.add_argument("--out", default=ROOT / "doc", type=Path)
    args = parser.parse_args(argv)

    # draw each plot, and report every one that cannot be drawn
    failed = []
    steps = [
        ("spectrum", lambda: spectrum_plot(args.transistors, args.model, args.out / "spectrum.png",
                                           f"-6 dBFS, 18.3 kHz, fast, 4096 cycles ({args.run})")),
        ("density", lambda: density_plot(args.signoff, args.out / "density.png",
                                         f"transistors, extracted integrator1 ({args.run})")),
        ("code", lambda: code_plot(args.signoff, args.out / "calibration_code.png",
                                   f"transistors, schematic ({args.run})")),
    ]
    for name, draw in steps:
        try:
            draw()
        except (MeasureError, ReportError) as error:
            print(f"plots: {name} not drawn: {error}", file=sys.stderr)
            failed.append(name)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
