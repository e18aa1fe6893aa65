"""Lane reach on the model: the data eye at one boost code as the package trace is stretched."""

from dataclasses import dataclass

import numpy as np

from ustro import channel, model, prbs, training

# line alone at 12.5 GHz, from the stated 5 dB to 9 dB
LINE_LOSSES_DB = tuple(5.0 + 0.5 * index for index in range(9))
EYE_LIMIT_V = 0.14


@dataclass
class Point:
    line_loss_db: float
    length_m: float
    loaded_loss_db: float
    eye_height_v: float
    eye_width_ui: float
    errors: int
    bits: int


def key(line_loss_db):
    """Figure name part for a line loss, loss5p0 for 5.0 dB."""
    if not np.isfinite(line_loss_db) or line_loss_db < 0:
        raise ValueError(f"line loss must be a finite dB figure, got {line_loss_db!r}")
    return f"loss{line_loss_db:.1f}".replace(".", "p")


def _losses(line_losses_db):
    losses = np.asarray(line_losses_db, dtype=float)
    if losses.ndim != 1 or len(losses) < 2 or not np.all(np.isfinite(losses)) or np.any(np.diff(losses) <= 0):
        raise ValueError("line losses must be two or more finite figures in rising order")
    return losses


def sweep(steps, code, errors, line_losses_db=LINE_LOSSES_DB):
    """The model's PRBS7 eye at code for each line loss, taken as the model bench takes its own eye.

    Only the line is stretched. Pads and modulator stay as they are, and errors are the handover
    errors that the eye is built with (the worst case of the clock bench for the own rows).
    """
    bits = prbs.prbs7(training.STARTUP_BITS + training.OWN_EYE_PERIODS * training.PRBS_PERIOD)
    points = []
    for loss in _losses(line_losses_db):
        length = channel.length_for_line_loss(loss)
        lane_model = model.build(steps, length)
        if code not in range(len(lane_model.rising)):
            raise ValueError(f"boost code {code} is not one of the {len(lane_model.rising)} characterised codes")
        eye, alignment, _ = model.data_eye(lane_model, code, bits, errors, training.STARTUP_BITS)
        points.append(Point(float(loss), length, channel.loaded_loss_db(length), eye.height_v, eye.width_ui,
                            alignment.errors, alignment.compared))
    return points


def crossing(line_losses_db, heights_v, limit_v=EYE_LIMIT_V):
    """Line loss where the eye first falls to limit_v, linear between points.

    None when the eye stays above limit_v over the whole sweep, and also when it starts below,
    so the caller must look at the first height to tell the two apart.
    """
    losses = _losses(line_losses_db)
    heights = np.asarray(heights_v, dtype=float)
    if heights.shape != losses.shape or not np.all(np.isfinite(heights)):
        raise ValueError("need one finite eye height for every line loss")
    below = np.flatnonzero(heights <= limit_v)
    if below.size == 0:
        return None
    index = below[0]
    if index == 0:
        return float(losses[0]) if heights[0] == limit_v else None
    share = (heights[index - 1] - limit_v) / (heights[index - 1] - heights[index])
    return float(losses[index - 1] + share * (losses[index] - losses[index - 1]))
