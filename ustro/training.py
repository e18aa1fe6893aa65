"""Model stage of the lane bench: characterise at the corner, build the model, train on it."""

import resource
from dataclasses import dataclass, field, replace
from pathlib import Path

import numpy as np

from ustro import channel, characterise, measure, model, plots, prbs

STARTUP_BITS = 80
PRBS_PERIOD = 127
# Four periods put every bit of the pattern in every lane once, since 127 and 4 are coprime.
OWN_EYE_PERIODS = 4
# flight of the output path and the trace, in unit intervals, with room to spare
LATENCY_SLACK = 12

# Plant settings that the corner does not measure. The plant's comparator is matched (offset zero,
# trim step the planned 2.2 mV), because its mismatch draws are trimmed in the offset bench.
PLANT_DEFAULTS = {
    "cmp_offset_mv": 0.0,
    "cmp_step_mv": 2.2,
    "noise_mv": 0.0,
    "seed": 1,
    "msb_scale": 1.0,
    "votes": 8,
    "divider": 4,
    "timeout_trim": 4096,
    "timeout_train": 45000,
    "timeout_retrim": 4096,
    "monitor_answers": 1,
    "clkword_stop_after": 0,
    "clock_parity": 0,
}
MISSION = 4
TRAIN_NO_EYE = 6


class TrainingError(RuntimeError):
    pass


@dataclass
class Stage:
    figures: dict
    notes: list
    lane_model: model.LaneModel
    characterisation: characterise.Characterisation
    matched_errors: np.ndarray
    worst_errors: np.ndarray
    plant: dict = field(default_factory=dict)

    def data_eye(self, bits, code, skip=STARTUP_BITS, slots=None):
        """The model's PRBS eye for the lane's own bits at a code, with the matched handovers."""
        eye, alignment, _ = model.data_eye(self.lane_model, code, bits, self.matched_errors, skip, slots)
        return eye, alignment

    def eye_over(self, bits, code, first, count, slack=LATENCY_SLACK):
        """The model's eye over exactly the sent bits first to first + count - 1, matched handovers.

        The model's own latency (the trace's flight) is found first, so the bits compared are the
        ones that the transistor lane compared.
        """
        last = first + count
        if first < 1 or count < 1 or last + slack > len(bits):
            raise TrainingError(f"bits {first} to {last - 1} do not fit {len(bits)} sent bits")
        time, value = model.synthesise(self.lane_model, code, bits, self.matched_errors, slots=last + slack)
        found = measure.align(time, value, bits[:last], model.UI, 0.0, first, slack)
        alignment = replace(found, first_slot=first + found.latency_ui, compared=count)
        return measure.eye(time, value, bits, model.UI, 0.0, alignment), found


def plant_parameters(characterisation, scores_mv):
    """Harness plant for this corner: measured DAC step and pad offsets, the model's scores."""
    offsets = np.asarray(characterisation.offsets_mv, dtype=float)
    params = dict(PLANT_DEFAULTS)
    params.update({
        "lsb_mv": round(float(characterisation.lsb_mv), 4),
        "offset_mv": round(float(offsets[0]), 4),
        "boost_offset_mv": [round(float(value - offsets[0]), 4) for value in offsets],
        # signed, a shut eye scores zero or less
        "scores_mv": [round(float(value), 1) for value in scores_mv],
    })
    return params


def outcome(result, codes):
    """The boost code that the lane runs at, and whether training found no open eye.

    A shut eye is the one FAIL that the benches go on from: the firmware leaves its best code in
    BOOST, so the transistor lane still shows the tree and the pads at that code.
    """
    for key in ("state", "boost_code", "trim_code", "word_clocks_to_mission"):
        if key not in result:
            raise TrainingError(f"harness gave no {key}")
    no_eye = int(result["state"]) != MISSION and int(result.get("cause", -1)) == TRAIN_NO_EYE
    if int(result["state"]) != MISSION and not no_eye:
        raise TrainingError(f"training ended in state {result['state']} "
                            f"(cause {result.get('cause', '?')}), not MISSION")
    code = int(result["boost_code"])
    if code not in range(codes):
        raise TrainingError(f"harness trained boost code {code}")
    return code, no_eye


def _cpu():
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def model_stage(folder, header, netlist, corner, vdd, harness_run=None, trace_length=channel.LENGTH):
    """Characterise, build the model, score the codes, train with the real logic and firmware."""
    started = _cpu()
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    if harness_run is None:
        from ustro import harness
        harness_run = harness.run

    # blocks at this corner
    measured = characterise.characterise(folder, header, netlist)
    spice_seconds = _cpu() - started
    matched = characterise.handover_errors(measured.handovers.matched())
    worst_tag, worst_handovers = measured.handovers.worst()
    worst = characterise.handover_errors(worst_handovers)

    # model and scores, with the worst handovers because the product's clock blocks are mismatched
    lane_model = model.build(measured.steps, trace_length)
    scores = model.scores_mv(lane_model, worst)

    # training on the plant
    plant = plant_parameters(measured, scores)
    result = harness_run(plant, folder / "harness")
    code, no_eye = outcome(result, len(scores))

    # own rows at the trained code
    bits = prbs.prbs7(STARTUP_BITS + OWN_EYE_PERIODS * PRBS_PERIOD)
    own_eye, alignment, _ = model.data_eye(lane_model, code, bits, worst, STARTUP_BITS)
    statistical = model.statistical_eye(lane_model, code, worst)

    plots.training_scores(list(range(len(scores))), scores, code, folder / "model_training.png",
                          f"Training at {corner} on the model, scores are 1e-12 statistical eye heights (model)")
    plots.bathtub(statistical.phases - statistical.phase_s, statistical.bathtub, statistical.ber,
                  folder / "model_bathtub.png",
                  f"Bathtub at {corner}, code {code}, {worst_tag.rstrip('_')} handovers, "
                  f"{model.JITTER_S * 1e15:.0f} fs, {model.NOISE_V * 1e3:g} mV rms (model estimate)")

    figures = {
        "training_no_eye_model": int(no_eye),
        "boost_code_trained": code,
        "trim_code_trained": int(result["trim_code"]),
        "eye_height_model_mv": own_eye.height_v * 1e3,
        "eye_width_model_ui": own_eye.width_ui,
        "eye_height_1e12_model_mv": statistical.height_v * 1e3,
        "eye_bits_model": alignment.compared,
        "prbs_errors_model": alignment.errors,
    }
    if not no_eye:
        figures["train_word_clocks_model"] = int(result["word_clocks_to_mission"])
    for index, score in enumerate(scores):
        figures[f"score_code{index}_model_mv"] = float(score)
    # a score still rising at the top code says the ladder stops short of the best boost
    figures["score_slope_top_model_mv"] = float(scores[-1] - scores[-2])
    figures["dac_lsb_schematic_mv"] = measured.lsb_mv
    for index, offset in enumerate(measured.offsets_mv):
        figures[f"pad_offset_code{index}_schematic_mv"] = float(offset)
    figures["pad_capacitance_code0_schematic_ff"] = measured.steps.capacitance[0] * 1e15
    figures["pad_capacitance_code7_schematic_ff"] = measured.steps.capacitance[-1] * 1e15
    # the clock deck prints handovers to 0.001 ps, so the spacing errors are rounded alike
    figures["handover_spacing_error_matched_schematic_ps"] = round(
        characterise.spacing_error(measured.handovers.matched()), 3)
    figures["handover_spacing_error_worst_schematic_ps"] = round(characterise.spacing_error(worst_handovers), 3)
    for index, value in enumerate(worst):
        figures[f"handover{index}_error_worst_schematic_ps"] = float(value * 1e12)
    figures["step_level_move_max_pct"] = float(measured.steps.level_moves.max() * 100)
    figures["characterisation_cpu_seconds"] = spice_seconds
    figures["model_stage_cpu_seconds"] = _cpu() - started

    notes = [
        f"model rows use the clock case {worst_tag.rstrip('_')}, the worst-sign pair offsets, which bounded the "
        f"clock bench's eight seeded draws at every corner",
        "training scores are the statistical eye heights at 1e-12 with the worst handovers",
        f"the 1e-12 eye is an estimate assuming {model.JITTER_S * 1e15:.0f} fs rms random jitter on every edge "
        f"and {model.NOISE_V * 1e3:g} mV rms noise",
        "the plant's comparator is matched (0 mV offset, 2.2 mV trim step), and the transistor comparator's "
        "mismatch draws are trimmed in the offset bench",
        f"supply current before the steps at vdd {vdd:g} V: "
        + ", ".join(f"{early:.2f}/{late:.2f} mA" for early, late in measured.steps.supply_ma),
    ]
    if no_eye:
        notes.append(f"training ended in FAIL with cause TRAIN_NO_EYE, no boost code opens the eye (best score "
                     f"{result.get('fw_best_score_mv', '?')} mV), so the lane never reaches MISSION and the figures "
                     f"at a code are taken at the firmware's best code {code}")
    return Stage(figures, notes, lane_model, measured, matched, worst, plant)
