"""Tests of the datasheet's plots on synthetic inputs."""

import warnings

import numpy as np
import pytest

from lysdelta.datasheet import ReportError
from lysdelta.measure import MeasureError
from lysdelta.plots import bench_figures, by_corner, code_plot, density_plot, main, spectrum_plot

LIMIT = 100 * 1024


def spectrum_csv(path, powers, step=12207.03125):
    lines = ["frequency_hz,power_dbfs"]
    lines += [f"{index * step:.3f},{power:.3f}" for index, power in enumerate(powers)]
    path.write_text("\n".join(lines) + "\n")
    return path


def run_folder(root, bench, runs):
    """A signoff run folder whose runs print the given 'name = value' lines."""
    for run, text in runs.items():
        folder = root / "spec" / bench / run
        folder.mkdir(parents=True)
        (folder / ("command.log" if bench == "modulator" else "run.log")).write_text(text)
    return root


def test_spectrum_pair_drawn_small(tmp_path):
    print("drawing a synthetic pair of spectra")
    ours = spectrum_csv(tmp_path / "t.csv", [-40, -95, -6.02, -97, -62.9, -99, -68.4, -96, -94])
    model = spectrum_csv(tmp_path / "m.csv", [-42, -101, -6.02, -103, -85, -104, -88, -100, -98])
    spectrum_plot(ours, model, tmp_path / "spectrum.png", "synthetic")
    size = (tmp_path / "spectrum.png").stat().st_size
    assert 5000 < size < LIMIT


def test_spectrum_pair_with_other_bins_fails(tmp_path):
    print("two spectra on different bins must fail")
    ours = spectrum_csv(tmp_path / "t.csv", [-40, -95, -6.02, -97])
    model = spectrum_csv(tmp_path / "m.csv", [-40, -95, -6.02, -97], step=10e3)
    with pytest.raises(MeasureError):
        spectrum_plot(ours, model, tmp_path / "spectrum.png", "synthetic")
    with pytest.raises(MeasureError):
        spectrum_plot(tmp_path / "none.csv", model, tmp_path / "spectrum.png", "synthetic")
    assert not (tmp_path / "spectrum.png").exists()


def test_bench_figures_split_nominal_and_samples(tmp_path):
    print("reading trim_code from nominal and sampled runs")
    run_folder(tmp_path, "calibration", {
        "tt": "cycles = 57.5\ntrim_code = 20\n", "slow": "trim_code = 51\n", "fast": "trim_code = 1.2e+01\n",
        "tt_sample_1": "trim_code = 18\n", "tt_sample_2": "trim_code = 22\n", "fast_sample_1": "trim_code = 11\n",
    })
    found = bench_figures(tmp_path, "calibration", "trim_code")
    nominal, samples = by_corner(found)
    assert nominal == {"tt": 20.0, "slow": 51.0, "fast": 12.0}
    assert sorted(samples["tt"]) == [18.0, 22.0]
    assert samples["fast"] == [11.0]
    assert "slow" not in samples


@pytest.mark.parametrize("runs", [
    {},
    {"tt": "trim_code = 20\ntrim_code = 21\n"},
    {"tt": "trim_code = twenty\n"},
    {"nokit": "trim_code = 20\n"},
])
def test_bench_figures_missing_or_garbled_fail(tmp_path, runs):
    print(f"rejecting runs {runs}")
    run_folder(tmp_path, "calibration", runs)
    with pytest.raises(ReportError):
        bench_figures(tmp_path, "calibration", "trim_code")


def test_density_and_code_plots_drawn(tmp_path):
    print("drawing density and code plots from a synthetic run folder")
    run_folder(tmp_path, "modulator", {"tt": "quarter_density = 0.25\n", "slow": "quarter_density = 0.25\n",
                                       "fast": "quarter_density = 0.245\nhalf_density = 0.5\n"})
    run_folder(tmp_path, "calibration", {"tt": "trim_code = 20\n", "slow": "trim_code = 51\n",
                                         "fast": "trim_code = 12\n", "tt_sample_1": "trim_code = 18\n"})
    density_plot(tmp_path, tmp_path / "density.png", "synthetic")
    code_plot(tmp_path, tmp_path / "code.png", "synthetic")
    for name in ("density.png", "code.png"):
        assert 5000 < (tmp_path / name).stat().st_size < LIMIT


def test_model_density_is_not_read_as_the_transistors(tmp_path):
    print("reading the transistors' density beside the model's in a command bench log")
    run_folder(tmp_path, "modulator", {"tt": "model_quarter_density = 0.3\nquarter_density = 0.25\n",
                                       "fast": "quarter_density = 0.245\nmodel_quarter_density = 0.2\n"})
    found = bench_figures(tmp_path, "modulator", "quarter_density")
    assert found == {"tt": 0.25, "fast": 0.245}


def test_density_plot_without_densities_fails(tmp_path):
    print("a modulator run without densities must fail")
    run_folder(tmp_path, "modulator", {"tt": "power_uw = 56.97\n"})
    with pytest.raises(ReportError):
        density_plot(tmp_path, tmp_path / "density.png", "synthetic")
    assert not (tmp_path / "density.png").exists()


def test_main_reports_what_it_cannot_draw(tmp_path):
    print("make plots must fail when an input is missing")
    ours = spectrum_csv(tmp_path / "t.csv", list(np.linspace(-100, -6, 9)))
    model = spectrum_csv(tmp_path / "m.csv", list(np.linspace(-100, -6, 9)))
    status = main(["--run", "synthetic", "--transistors", str(ours), "--model", str(model),
                   "--signoff", str(tmp_path / "none"), "--out", str(tmp_path / "doc")])
    assert status == 1
    assert (tmp_path / "doc/spectrum.png").is_file()
    assert not (tmp_path / "doc/density.png").exists()


def test_code_plot_of_one_corner_has_its_legend(tmp_path):
    print("drawing the code plot of the fast corner alone")
    run_folder(tmp_path, "calibration", {"fast": "trim_code = 12\n", "fast_sample_1": "trim_code = 11\n"})
    with warnings.catch_warnings():
        warnings.simplefilter("error")
        code_plot(tmp_path, tmp_path / "code.png", "synthetic")
    assert (tmp_path / "code.png").stat().st_size < LIMIT
