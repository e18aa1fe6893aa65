import numpy as np
import pytest

from ustro import characterise as ch
from ustro.waveform import WaveformError

MATCHED = [60.0, 100.0, 140.0, 20.0]


def clock_log(cases, drop=None, garble=None):
    lines = []
    for tag, values in cases.items():
        for index, value in enumerate(values):
            line = f"{tag}mux_handover{index}_ps = {value}"
            if line == drop:
                continue
            lines.append(line.replace(str(value), "nan(x)") if line == garble else line)
        lines.append(f"{tag}mux_handover_spacing_error_ps = 0")
    return "\n".join(lines) + "\n"


def all_cases(worst=MATCHED, seed3=MATCHED):
    cases = {"": MATCHED, "worst_": worst}
    for seed in range(1, 9):
        cases[f"seed{seed}_"] = seed3 if seed == 3 else MATCHED
    return cases


# handovers

def test_handover_errors_unwrap_the_last_handover():
    errors = ch.handover_errors([61.0, 100.0, 140.0, 19.0])
    assert errors * 1e12 == pytest.approx([1.0, 0.0, 0.0, -1.0])


def test_spacing_error_known_answer():
    assert ch.spacing_error([60.0, 101.5, 140.0, 20.0]) == pytest.approx(1.5)
    assert ch.spacing_error(MATCHED) == pytest.approx(0.0, abs=1e-9)


def test_handovers_out_of_order_fail():
    with pytest.raises(ch.CharacteriseError):
        ch.handover_errors([60.0, 140.0, 100.0, 20.0])


@pytest.mark.parametrize("larger", ["worst_", "seed3_"])
def test_worst_case_is_the_largest_spacing_error_in_either_order(larger):
    big, small = [60.0, 103.0, 140.0, 20.0], [60.0, 101.0, 140.0, 20.0]
    cases = all_cases(worst=big, seed3=small) if larger == "worst_" else all_cases(worst=small, seed3=big)
    tag, values = ch.read_handovers(clock_log(cases)).worst()
    assert tag == larger
    assert values == big


def test_matched_case_is_never_the_worst():
    cases = all_cases()
    cases[""] = [60.0, 110.0, 140.0, 20.0]
    tag, _ = ch.read_handovers(clock_log(cases)).worst()
    assert tag != ""


def test_missing_handover_line_fails():
    with pytest.raises(ch.CharacteriseError, match="seed3_"):
        ch.read_handovers(clock_log(all_cases(), drop="seed3_mux_handover2_ps = 140.0"))


def test_garbled_handover_line_fails():
    with pytest.raises(ch.CharacteriseError):
        ch.read_handovers(clock_log(all_cases(), garble="worst_mux_handover1_ps = 100.0"))


def test_clock_deck_takes_the_corner_from_the_header():
    template = ("* clock deck\n.param vdd=0.7 rscale=1 cscale=1 wire=1\n.param dv_s0=0 dv_s1=0\n"
                ".include ../cells/bias.sp\nVdd vdd 0 {vdd}\n.control\nwhile case < 10\nend\n.endc\n.end\n")
    deck = ch.clock_deck(template, "/h.sp", "/n.sp").splitlines()
    assert deck[:4] == ["* clock deck", ".include /h.sp", ".include /n.sp", f".include {ch.PARASITICS}"]
    assert ".param dv_s0=0 dv_s1=0" in deck
    assert not any("vdd=" in line or "cells/bias" in line for line in deck)
    assert "Vdd vdd 0 {vdd}" in deck



def test_clock_bench_reads_as_the_model_clock_deck():
    deck = ch.clock_deck(ch.CLOCK_TEMPLATE.read_text(), "/h.sp", "/n.sp")
    lines = deck.replace("\n+", " ").splitlines()
    assert [line for line in lines if line.lower().startswith(".include")] == [
        ".include /h.sp", ".include /n.sp", f".include {ch.PARASITICS}"]
    # the netlist holds the leaf cells alone, so every instance must name one
    cells = {path.stem for path in (ch.ROOT / "cells").glob("*.sp")}
    used = {[word for word in line.split() if "=" not in word][-1] for line in lines if line.lower().startswith("x")}
    assert {"ckbuf_cml", "ckbuf_cmos", "outflop", "mux4_cml", "predrv_cml"} <= used <= cells


# operating points

def op_log(offsets, down, up):
    lines = [f"offset_code = {code} {value}" for code, value in enumerate(offsets)]
    lines += [f"trim_sign_mid = 1 64 {down}", f"trim_sign_mid = 0 64 {up}"]
    return "\n".join(lines) + "\n"


def test_dac_lsb_from_both_signs():
    offsets = [0.5, 0.4, 0.3, 0.2, 0.1, 0.0, -0.1, -0.2]
    _, lsb, down, up = ch.read_operating_points(op_log(offsets, 0.5 - 64 * 1.2, 0.5 + 64 * 1.3))
    assert (down, up) == pytest.approx((1.2, 1.3))
    assert lsb == pytest.approx(1.25)


def test_dac_that_moves_the_wrong_way_fails():
    with pytest.raises(ch.CharacteriseError, match="wrong way"):
        ch.read_operating_points(op_log([0.0] * 8, 64 * 1.2, -64 * 1.2))


def test_missing_operating_point_fails():
    text = op_log([0.0] * 8, -70.0, 70.0).replace("offset_code = 5 0.0\n", "")
    with pytest.raises(ch.CharacteriseError):
        ch.read_operating_points(text)


# steps

def write_steps(folder, swing=0.3, columns=("v(padp)", "v(padn)"), extra=(0.0, 0.0, 0.0, 0.0),
                flip_pulses=False, tail=0.0):
    """Pads that ramp over 4 ps from 15 ps after every edge of the deck's pattern. An edge of the random record that
    ends a run of the k-th class of FITTED_RUNS gets extra[k] volts more swing for 100 ps,
    flip_pulses turns the random record upside down, and tail volts decaying over 300 ps ride on
    the high level after the rise."""
    time = np.arange(0.0, ch.STOP + 1e-12, 1e-12)
    bits = ch.step_bits()
    if flip_pulses:
        bits = bits.copy()
        bits[ch.FIRST_RANDOM_SLOT:] = 1 - bits[ch.FIRST_RANDOM_SLOT:]
    slot = np.clip(np.floor((time - ch.PHASE_HALF_RISE - 15e-12) / ch.UI + 1e-6).astype(int), 0, len(bits) - 1)
    diff = -swing / 2 + swing * bits[slot]
    rise = ch.RISE + 15e-12
    high = (time >= rise) & (time < ch.FALL + 15e-12)
    diff[high] += tail * np.exp(-(time[high] - rise) / 300e-12)
    edges, runs = ch.edge_runs(ch.step_bits())
    for edge, run in zip(edges, runs):
        group = [k for k, runs_of in enumerate(ch.FITTED_RUNS) if run in runs_of]
        if edge < ch.FIRST_RANDOM_SLOT or not group:
            continue
        at = edge * ch.UI + ch.PHASE_HALF_RISE + 15e-12
        sign = 1 if ch.step_bits()[edge] else -1
        diff = diff + sign * extra[group[0]] * ((time >= at) & (time < at + 100e-12))
    # 4 ps ramps, which the 1 ps grid holds exactly
    diff = np.convolve(np.concatenate([np.full(3, diff[0]), diff]), np.full(4, 0.25), mode="valid")
    for code in ch.CODES:
        data = {"v(padp)": 0.5 + diff / 2, "v(padn)": 0.5 - diff / 2}
        names = ["time", *columns]
        rows = np.column_stack([time] + [data[name] for name in columns])
        text = " ".join(names) + "\n" + "\n".join(" ".join(f"{value:.6e}" for value in row) for row in rows)
        (folder / f"step{code}.txt").write_text(text + "\n")


def step_log(drift=0.0, skip=None):
    lines = []
    for code in ch.CODES:
        lines += [f"step_code = {code}", "pad_conductance_s = 0.021", "pad_capacitance_f = 1.8e-13",
                  f"supply_before_step_ma = 20.0 {20.0 * (1 + drift)}"]
    return "\n".join(line for line in lines if line != skip) + "\n"


def test_steps_known_levels(tmp_path):
    write_steps(tmp_path)
    steps = ch.read_steps(step_log(), tmp_path)
    assert steps.low == pytest.approx(np.full(8, -0.15))
    assert steps.high == pytest.approx(np.full(8, 0.15))
    late = steps.tau > 20e-12
    assert steps.rising[3][late] == pytest.approx(0.3)
    assert steps.falling[3][late] == pytest.approx(-0.3)
    assert np.all(np.abs(steps.rising[3][steps.tau < 10e-12]) < 1e-12)


def test_level_moves_read_a_known_tail_on_the_high_level(tmp_path):
    write_steps(tmp_path)
    assert ch.read_steps(step_log(), tmp_path).level_moves.max() < 1e-9
    tail, tau, rise = 0.1, 300e-12, ch.RISE + 15e-12
    write_steps(tmp_path, tail=tail)
    time = np.arange(0.0, ch.STOP + 1e-12, 1e-12)
    wave = {name: values for name, values in zip(("time", "v(padp)", "v(padn)"),
                                                 np.loadtxt(tmp_path / "step0.txt", skiprows=1).T)}
    moves = ch.level_moves(wave["time"], wave["v(padp)"] - wave["v(padn)"])

    def mean(first, last):
        return 0.15 + tail * tau * (np.exp(-(first - rise) / tau) - np.exp(-(last - rise) / tau)) / (last - first)
    last = mean(ch.FALL - 4 * ch.UI, ch.FALL - 2 * ch.UI)
    before = mean(ch.FALL - 6 * ch.UI, ch.FALL - 4 * ch.UI)
    assert moves[0] < 1e-9
    assert moves[1] == pytest.approx((before - last) / last, rel=0.05)
    assert time[-1] >= ch.STOP


def test_level_moves_keep_the_low_and_the_high_apart(tmp_path):
    # a tail small enough that the record still fits the plain rise that carries it
    write_steps(tmp_path, tail=0.02)
    moves = ch.read_steps(step_log(), tmp_path).level_moves
    assert moves.shape == (len(ch.CODES), 2)
    assert np.all(moves[:, 0] < 1e-9)
    assert np.all(moves[:, 1] > 1e-5)


def test_unsettled_supply_fails(tmp_path):
    write_steps(tmp_path)
    with pytest.raises(ch.CharacteriseError, match="settled"):
        ch.read_steps(step_log(drift=0.02), tmp_path)


def test_log_without_a_figure_fails(tmp_path):
    write_steps(tmp_path)
    with pytest.raises(ch.CharacteriseError):
        ch.read_steps(step_log().replace("pad_capacitance_f = 1.8e-13\n", "", 1), tmp_path)


def test_waveform_without_a_column_fails(tmp_path):
    write_steps(tmp_path, columns=("v(padp)",))
    with pytest.raises(WaveformError, match="v\\(padn\\)"):
        ch.read_steps(step_log(), tmp_path)


def test_inverted_step_fails(tmp_path):
    write_steps(tmp_path, swing=-0.3)
    with pytest.raises(ch.CharacteriseError, match="does not rise"):
        ch.read_steps(step_log(), tmp_path)


# edges after short runs

def test_random_record_holds_every_run_class_after_the_settled_fall():
    bits = ch.step_bits()
    assert not bits[(ch.RISE_PERIOD + ch.RUN_PERIODS) * ch.LANES:ch.FIRST_RANDOM_SLOT].any()
    assert list(bits[ch.FIRST_RANDOM_SLOT:ch.FIRST_RANDOM_SLOT + ch.RANDOM_BITS]) == list(ch.random_record())
    edges, runs = ch.edge_runs(bits)
    record = edges > ch.FIRST_RANDOM_SLOT
    for group in ch.FITTED_RUNS:
        assert np.isin(runs[record], group).sum() >= ch.CLASS_EDGES_MIN
    # the seed fixes the record
    assert list(ch.random_record()) == list(ch.random_record())


def test_edge_runs_known_answer():
    edges, runs = ch.edge_runs(np.array([0, 0, 1, 0, 0, 0, 1, 1]))
    assert list(edges) == [2, 3, 6]
    assert list(runs) == [2, 1, 3]


def test_short_run_edges_known_answer(tmp_path):
    # each class gets its own extra swing, so a class mixed up with another or a swapped sign shows
    extra = (0.05, 0.03, -0.02, 0.01)
    write_steps(tmp_path, extra=extra)
    steps = ch.read_steps(step_log(), tmp_path)
    assert steps.runs == ch.SHORT_RUNS
    window = (steps.tau_after > 20e-12) & (steps.tau_after < 100e-12)
    late = steps.tau_after > 130e-12
    for k, run in enumerate(ch.SHORT_RUNS):
        want = next(e for e, group in zip(extra, ch.FITTED_RUNS) if run in group)
        assert steps.rising_after[5, k][window] == pytest.approx(0.3 + want, abs=2e-3)
        assert steps.falling_after[5, k][window] == pytest.approx(-0.3 - want, abs=2e-3)
        assert steps.rising_after[5, k][late] == pytest.approx(0.3, abs=2e-3)
        assert steps.falling_after[5, k][late] == pytest.approx(-0.3, abs=2e-3)


def test_plain_record_fits_no_correction(tmp_path):
    write_steps(tmp_path)
    steps = ch.read_steps(step_log(), tmp_path)
    late = steps.tau_after > 20e-12
    assert np.abs(steps.rising_after[2][:, late] - 0.3).max() < 2e-3


def test_a_record_that_does_not_fit_fails(tmp_path):
    # a large tail on the plain rise, which the record's edges do not carry
    write_steps(tmp_path, tail=0.3)
    with pytest.raises(ch.CharacteriseError, match="do not fit"):
        ch.read_steps(step_log(), tmp_path)


def test_upside_down_pulses_fail(tmp_path):
    write_steps(tmp_path, flip_pulses=True)
    with pytest.raises(ch.CharacteriseError, match="do not fit|does not rise"):
        ch.read_steps(step_log(), tmp_path)


def test_record_cut_short_fails(tmp_path):
    write_steps(tmp_path)
    path = tmp_path / "step2.txt"
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[:len(lines) // 2]) + "\n")
    with pytest.raises(ch.CharacteriseError, match="stops at"):
        ch.read_steps(step_log(), tmp_path)


# shared results

def _corner_files(folder, vdd="0.7"):
    folder.mkdir(parents=True, exist_ok=True)
    header = folder / "header.spice"
    header.write_text(f"* tt\n.param vdd={vdd}\n.param rscale=1 cscale=1 wire=1\n")
    cells = folder / "cells.spice"
    cells.write_text("* cells\n")
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    return header, cells


def _decks(header, cells):
    return [ch.operating_point_deck(header, cells), ch.step_deck(header, cells)]


def test_step_decks_cover_every_code_once(tmp_path):
    header, cells = _corner_files(tmp_path / "a")
    covered = []
    for codes in ch.STEP_DECKS.values():
        deck = ch.step_deck(header, cells, codes)
        assert f"let code = {codes[0]}" in deck and f"while code < {codes[-1] + 1}" in deck
        covered += list(codes)
    assert covered == list(ch.CODES)


def test_model_clock_deck_runs_the_matched_and_worst_sign_cases():
    deck = ch.clock_deck(ch.CLOCK_TEMPLATE.read_text(), "/h.sp", "/n.sp")
    assert "while case < 2" in deck and f"while case < {ch.CLOCK_BENCH_CASES}" not in deck
    bench = ch.clock_deck(ch.CLOCK_TEMPLATE.read_text(), "/h.sp", "/n.sp", cases=ch.CLOCK_BENCH_CASES)
    assert f"while case < {ch.CLOCK_BENCH_CASES}" in bench


def test_clock_deck_without_its_case_loop_fails():
    template = ch.CLOCK_TEMPLATE.read_text().replace(f"while case < {ch.CLOCK_BENCH_CASES}", "while case < 3")
    with pytest.raises(ch.CharacteriseError, match="loop"):
        ch.clock_deck(template, "/h.sp", "/n.sp")


def test_handovers_with_the_worst_sign_case_alone():
    log = "".join(f"{tag}mux_handover{k}_ps = {50 + k * 40 + (1 if tag else 0) * (k == 1)}\n"
                  for tag in ("", "worst_") for k in range(4))
    handovers = ch.read_handovers(log, seeds=0)
    tag, values = handovers.worst()
    assert tag == "worst_" and values[1] == 91
    with pytest.raises(ch.CharacteriseError):
        ch.read_handovers(log, seeds=1)
