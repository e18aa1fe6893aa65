"""Small PNG plots for the datasheet and the README."""

import io
import os
import tempfile

# matplotlib wants a writable config folder, which an empty HOME may not give
os.environ.setdefault("MPLCONFIGDIR", os.path.join(tempfile.gettempdir(), "ustro-matplotlib"))

import matplotlib  # noqa: E402

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402
from PIL import Image  # noqa: E402


def eye_diagram(time, diff, ui, start, phase, path, title, settled_from=0.0):
    """Overlay two-UI traces of the differential waveform, centred on the sampling phase."""
    figure, axes = plt.subplots(figsize=(6.0, 3.6), dpi=80)
    span = 2 * ui
    first = start + phase - ui
    keep = time >= max(settled_from, first)
    t, v = time[keep], diff[keep]
    grid = np.arange(0.0, span, 0.25e-12)
    trace_start = first + np.ceil((t[0] - first) / ui) * ui
    while trace_start + span <= t[-1]:
        axes.plot(grid * 1e12, np.interp(trace_start + grid, t, v) * 1e3, color="tab:blue", alpha=0.25, linewidth=0.7)
        trace_start += ui
    axes.axvline(ui * 1e12, color="gray", linestyle=":", linewidth=0.8)
    axes.set_xlabel("time in the eye window (ps)")
    axes.set_ylabel("differential voltage at the modulator (mV)")
    axes.set_title(title, fontsize=9)
    axes.grid(alpha=0.3)
    figure.tight_layout()
    save_small(figure, path)


def save_small(figure, path):
    """Save with a 32-colour palette, which keeps an eye of many traces near 30 kB."""
    buffer = io.BytesIO()
    figure.savefig(buffer, format="png")
    plt.close(figure)
    buffer.seek(0)
    Image.open(buffer).convert("RGB").quantize(colors=32).save(path, optimize=True)


def boost_curve(codes, boosts, path, title):
    """Boost against code, with the limits of the specification drawn in."""
    figure, axes = plt.subplots(figsize=(5.0, 3.4), dpi=80)
    axes.plot(codes, boosts, "o-", color="tab:blue")
    axes.axhline(0.0, color="gray", linestyle=":", linewidth=0.8)
    axes.axhline(4.0, color="tab:red", linestyle="--", linewidth=0.8, label="4 dB at the top code")
    axes.set_xlabel("boost code")
    axes.set_ylabel("1010 over long-run amplitude (dB)")
    axes.set_title(title, fontsize=9)
    axes.legend(fontsize=8, loc="upper left")
    axes.grid(alpha=0.3)
    figure.tight_layout()
    save_small(figure, path)


def training_scores(codes, scores_mv, chosen, path, title):
    """Score per boost code with the trained code marked."""
    figure, axes = plt.subplots(figsize=(6.0, 3.6), dpi=80)
    axes.plot(codes, scores_mv, "o-", color="tab:blue", label="score")
    axes.plot([chosen], [scores_mv[chosen]], "s", color="tab:red", markersize=9, label=f"trained code {chosen}")
    axes.set_xlabel("boost code")
    axes.set_ylabel("eye height at 1e-12 (mVppd)")
    axes.set_title(title, fontsize=9)
    axes.legend(fontsize=8, loc="lower right")
    axes.grid(alpha=0.3)
    figure.tight_layout()
    save_small(figure, path)


def bathtub(offsets, ratio, target, path, title, floor=1e-16):
    """Bit error ratio against sampling phase, offsets in seconds from the best phase.

    Ratios below floor are drawn at floor, because the statistical eye's own numerical floor
    lies near 1e-14 and nothing under it means anything.
    """
    figure, axes = plt.subplots(figsize=(6.0, 3.6), dpi=80)
    axes.semilogy(np.asarray(offsets) * 1e12, np.clip(ratio, floor, 1.0), color="tab:blue")
    axes.axhline(target, color="tab:red", linestyle="--", linewidth=0.8, label=f"{target:g}")
    axes.set_ylim(floor, 1.0)
    axes.set_xlabel("sampling phase from the best (ps)")
    axes.set_ylabel("bit error ratio")
    axes.set_title(title, fontsize=9)
    axes.legend(fontsize=8, loc="upper center")
    axes.grid(alpha=0.3, which="both")
    figure.tight_layout()
    save_small(figure, path)


def reach(line_losses_db, heights_mv, limit_mv, reach_db, path, title, loaded_losses_db=None, marker=None):
    """Eye height against line loss, with the limit drawn in and the crossing marked.

    reach_db is None when the eye never falls to the limit within the sweep. With
    loaded_losses_db the top axis reads pad, line and modulator loss. marker is a line loss and
    its label, drawn as a dotted line.
    """
    losses = np.asarray(line_losses_db, dtype=float)
    heights = np.asarray(heights_mv, dtype=float)
    if losses.ndim != 1 or len(losses) < 2 or heights.shape != losses.shape:
        raise ValueError("need one eye height for each of two or more line losses")
    if not (np.all(np.isfinite(losses)) and np.all(np.isfinite(heights)) and np.all(np.diff(losses) > 0)):
        raise ValueError("line losses must rise and every figure must be finite")
    if loaded_losses_db is not None:
        loaded = np.asarray(loaded_losses_db, dtype=float)
        if loaded.shape != losses.shape or not np.all(np.diff(loaded) > 0):
            raise ValueError("loaded losses must rise with the line losses, one for each")

    figure, axes = plt.subplots(figsize=(6.0, 3.6), dpi=80)
    axes.plot(losses, heights, "o-", color="tab:blue", label="eye height")
    axes.axhline(limit_mv, color="tab:red", linestyle="--", linewidth=0.8, label=f"{limit_mv:g} mVppd")
    if reach_db is None:
        axes.text(0.97, 0.92, f"no crossing up to {losses[-1]:g} dB" if heights[0] > limit_mv
                  else f"below the limit from {losses[0]:g} dB", transform=axes.transAxes, ha="right",
                  fontsize=8)
    else:
        axes.axvline(reach_db, color="tab:red", linestyle=":", linewidth=0.8)
        axes.plot([reach_db], [limit_mv], "s", color="tab:red", markersize=7,
                  label=f"reach {reach_db:.2f} dB")
    if marker is not None:
        axes.axvline(marker[0], color="gray", linestyle=":", linewidth=0.8, label=marker[1])
    if loaded_losses_db is not None:
        top = axes.secondary_xaxis("top", functions=(lambda x: _extended(x, losses, loaded),
                                                     lambda x: _extended(x, loaded, losses)))
        top.set_xlabel("pad, line and modulator loss at 12.5 GHz (dB)", fontsize=8)
    axes.set_ylim(bottom=min(0.0, heights.min() - 10))
    axes.set_xlabel("line loss at 12.5 GHz (dB)")
    axes.set_ylabel("eye height (mVppd)")
    axes.set_title(title, fontsize=9)
    axes.legend(fontsize=8, loc="lower left")
    axes.grid(alpha=0.3)
    figure.tight_layout()
    save_small(figure, path)


def _extended(x, xp, fp):
    """np.interp that carries on along the end segments, so a secondary axis stays linear past the data."""
    x = np.asarray(x, dtype=float)
    inside = np.interp(x, xp, fp)
    before = fp[0] + (x - xp[0]) * (fp[1] - fp[0]) / (xp[1] - xp[0])
    after = fp[-1] + (x - xp[-1]) * (fp[-1] - fp[-2]) / (xp[-1] - xp[-2])
    return np.where(x < xp[0], before, np.where(x > xp[-1], after, inside))
