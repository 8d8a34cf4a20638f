import pytest
from support import load_script

plot_curves = load_script("plot_curves")


def test_missing_runs_fail_and_draw_nothing(tmp_path):
    images = tmp_path / "img"
    assert plot_curves.main(["--runs", str(tmp_path / "nowhere"), "--chopped-runs", str(tmp_path / "nowhere"),
                             "--images", str(images)]) == 1
    assert list(images.iterdir()) == []


def test_one_present_curve_is_drawn_and_the_rest_still_fail(tmp_path):
    folder = tmp_path / "spec" / "psrr" / "tt"
    folder.mkdir(parents=True)
    lines = ["frequency rejection"] + [f"{10 ** (3 + k / 10):.6e} {80 - k:.3f}" for k in range(41)]
    (folder / "psrr.txt").write_text("\n".join(lines) + "\n")
    images = tmp_path / "img"
    assert plot_curves.main(["--runs", str(tmp_path / "spec"), "--chopped-runs", str(tmp_path / "spec"),
                             "--images", str(images)]) == 1
    assert [path.name for path in images.iterdir()] == ["psrr.png"]


def test_garbled_linearity_sweep_fails(tmp_path):
    folder = tmp_path / "linearity" / "tt"
    folder.mkdir(parents=True)
    (folder / "linearity.txt").write_text("v(vref) error\n0.6 1e-5\n0.7 nan\n0.8 2e-5\n")
    with pytest.raises(plot_curves.WaveformError):
        plot_curves.output_error(tmp_path, tmp_path)
    assert not (tmp_path / "output_error.png").exists()


def test_chopped_noise_plot_draws_both_curves(tmp_path):
    folder = tmp_path / "chop_noise" / "tt"
    folder.mkdir(parents=True)
    lines = ["frequency chopped_v unchopped_v"]
    lines += [f"{10 ** (1 + k / 10):.6e} {15e-9:.6e} {15e-9 * (1 + 100 / 10 ** (k / 10)):.6e}" for k in range(51)]
    (folder / "chop_noise_spectrum.txt").write_text("\n".join(lines) + "\n")
    plot_curves.chopped_noise(tmp_path, tmp_path)
    assert (tmp_path / "chop_noise.png").stat().st_size > 0


def test_chopped_ripple_without_chopen_fails(tmp_path):
    folder = tmp_path / "chop_sequence" / "tt"
    folder.mkdir(parents=True)
    lines = [" time v(chopclk) v(chopen) v(source) v(tm1) v(tm0) v(out)"]
    lines += [f"{k * 1e-9:.6e} {3.3 if k % 100 < 50 else 0:.3f} 0 1.2 0 0 1.2" for k in range(2000)]
    (folder / "chop_sequence.txt").write_text("\n".join(lines) + "\n")
    with pytest.raises(plot_curves.PlotError, match="never rises|does not switch"):
        plot_curves.chopped_ripple(tmp_path, tmp_path)
    assert not (tmp_path / "chop_ripple.png").exists()
