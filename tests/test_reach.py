import numpy as np
import pytest
from PIL import Image

from ustro import channel, model, plots, prbs, reach, training
from ustro.characterise import Steps

TAU = np.arange(-10e-12, 1e-9, 0.25e-12)
WORST = np.array([0.5e-12, -0.5e-12, 0.0, 0.0])
LOSSES = [5.0, 6.0, 7.0, 8.0, 9.0]


def pad_steps(edge=10e-12):
    step = 0.3 * np.clip(TAU / edge, 0.0, 1.0)
    return Steps(TAU, np.array([step, step]), np.array([-step, -step]), np.array([-0.15, -0.15]),
                 np.array([0.15, 0.15]), np.array([0.02, 0.02]), np.array([1.8e-13, 1.8e-13]),
                 np.array([[20.0, 20.0], [20.0, 20.0]]))


# model through a stretched trace

@pytest.mark.parametrize("stretch", [1.0, 2.0])
def test_build_keeps_the_dc_level_of_a_stretched_trace(stretch):
    lanes = model.build(pad_steps(), stretch * channel.LENGTH)
    trace = channel.R_DC * stretch * channel.LENGTH
    dc = (0.02 + 0.02) / (0.02 + 1 / (50 + trace)) * 50 / (50 + trace)
    assert lanes.swing[0] == pytest.approx(0.3 * dc, rel=1e-3)


# sweep

@pytest.fixture(scope="module")
def points():
    return reach.sweep(pad_steps(), 1, WORST, [5.0, 7.0, 9.0])


def test_sweep_starts_at_the_model_benchs_own_eye(points):
    bits = prbs.prbs7(training.STARTUP_BITS + training.OWN_EYE_PERIODS * training.PRBS_PERIOD)
    own, alignment, _ = model.data_eye(model.build(pad_steps()), 1, bits, WORST, training.STARTUP_BITS)
    assert points[0].eye_height_v == pytest.approx(own.height_v, abs=1e-6)
    assert points[0].bits == alignment.compared
    assert points[0].length_m == pytest.approx(channel.LENGTH, rel=1e-6)


def test_sweep_stretches_the_line_alone(points):
    assert [point.line_loss_db for point in points] == [5.0, 7.0, 9.0]
    for point in points:
        assert channel.line_loss_db(point.length_m) == pytest.approx(point.line_loss_db, abs=1e-6)
        assert point.loaded_loss_db == pytest.approx(channel.loaded_loss_db(point.length_m), abs=1e-9)
        assert point.loaded_loss_db > point.line_loss_db
    heights = [point.eye_height_v for point in points]
    assert heights[0] > heights[1] > heights[2] > 0
    assert all(point.errors == 0 for point in points)


@pytest.mark.parametrize("losses", [[5.0], [5.0, 5.0], [7.0, 5.0], [5.0, float("nan")], "5 7"])
def test_sweep_of_bad_losses_fails(losses):
    with pytest.raises(ValueError):
        reach.sweep(pad_steps(), 1, WORST, losses)


def test_sweep_at_a_code_never_characterised_fails():
    with pytest.raises(ValueError):
        reach.sweep(pad_steps(), 2, WORST, [5.0, 6.0])


# crossing

def test_crossing_of_a_straight_fall():
    heights = [0.30, 0.25, 0.20, 0.15, 0.10]
    assert reach.crossing(LOSSES, heights, 0.14) == pytest.approx(8.2, abs=1e-9)
    assert reach.crossing(LOSSES, heights, 0.25) == pytest.approx(6.0, abs=1e-9)


def test_crossing_takes_the_first_fall_whichever_is_deeper():
    assert reach.crossing(LOSSES[:4], [0.20, 0.10, 0.20, 0.13], 0.14) == pytest.approx(5.6, abs=1e-9)
    assert reach.crossing(LOSSES[:4], [0.20, 0.13, 0.20, 0.10], 0.14) == pytest.approx(5 + 0.06 / 0.07, abs=1e-9)


def test_no_crossing_is_no_number():
    assert reach.crossing(LOSSES, [0.30, 0.28, 0.26, 0.24, 0.22], 0.14) is None
    assert reach.crossing(LOSSES, [0.12, 0.11, 0.10, 0.09, 0.08], 0.14) is None
    assert reach.crossing(LOSSES, [0.14, 0.11, 0.10, 0.09, 0.08], 0.14) == 5.0


@pytest.mark.parametrize("losses, heights", [
    (LOSSES, [0.3, 0.2, 0.1]),
    (LOSSES, [0.3, 0.2, float("nan"), 0.1, 0.05]),
    ([5.0, 7.0, 6.0, 8.0, 9.0], [0.3, 0.25, 0.2, 0.15, 0.1]),
    ([5.0], [0.3]),
])
def test_garbled_crossing_input_fails(losses, heights):
    with pytest.raises(ValueError):
        reach.crossing(losses, heights, 0.14)


def test_figure_names():
    assert reach.key(5.0) == "loss5p0"
    assert reach.key(8.5) == "loss8p5"
    assert [reach.key(loss) for loss in reach.LINE_LOSSES_DB] == [
        "loss5p0", "loss5p5", "loss6p0", "loss6p5", "loss7p0", "loss7p5", "loss8p0", "loss8p5", "loss9p0"]
    with pytest.raises(ValueError):
        reach.key(float("nan"))


# plot

@pytest.mark.parametrize("heights, found", [([300, 250, 200, 150, 100], 8.2), ([300, 280, 260, 240, 220], None)])
def test_reach_plot_is_a_small_png(tmp_path, heights, found):
    path = tmp_path / "reach.png"
    plots.reach(LOSSES, heights, 140, found, path, "test (model, reach bench at tt)",
                [5.55, 6.7, 7.6, 8.7, 9.6], (6.27, "7 dB loaded"))
    assert path.stat().st_size < 60_000
    assert Image.open(path).format == "PNG"


@pytest.mark.parametrize("losses, heights, loaded", [
    (LOSSES, [300, 250, 200], None),
    (LOSSES, [300, 250, float("nan"), 150, 100], None),
    ([5.0, 7.0, 6.0, 8.0, 9.0], [300, 250, 200, 150, 100], None),
    (LOSSES, [300, 250, 200, 150, 100], [5.55, 6.7, 6.6, 8.7, 9.6]),
    (LOSSES, [300, 250, 200, 150, 100], [5.55, 6.7]),
])
def test_garbled_plot_input_fails(tmp_path, losses, heights, loaded):
    with pytest.raises(ValueError):
        plots.reach(losses, heights, 140, None, tmp_path / "reach.png", "bad", loaded)
