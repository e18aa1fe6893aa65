import numpy as np
import pytest

from ustro import boost, stage
from ustro.boost import MeasureError


def test_code_bits_sign_and_magnitude():
    assert stage.code_bits(5, 7) == (1, 5)
    assert stage.code_bits(-5, 7) == (0, 5)
    assert stage.code_bits(0, 7) == (0, 0)
    with pytest.raises(stage.StageError):
        stage.code_bits(128, 7)
    with pytest.raises(stage.StageError):
        stage.code_bits(-32, 5)


def test_controls_set_each_bit():
    lines = stage.controls(boost_code=3, trim_code=-6, bal=1, swap=1, cmp_short=0, cmp_code=17)
    source = {line.split()[0]: line.split()[3] for line in lines if line.startswith("V")}
    assert [source[f"Vb{k}"] for k in range(7)] == ["{vdd}"] * 3 + ["0"] * 4
    assert source["Vtrim_sign"] == "0"
    assert [source[f"Vm{k}"] for k in range(7)] == ["0", "{vdd}", "{vdd}", "0", "0", "0", "0"]
    assert source["Vbal"] == "{vdd}" and source["Vswap"] == "{vdd}" and source["Vcmp_short"] == "0"
    assert source["Vcmp_trim_sign"] == "{vdd}"
    assert [source[f"Vc{k}"] for k in range(5)] == ["{vdd}", "0", "0", "0", "{vdd}"]


def test_controls_reject_a_boost_code_out_of_range():
    with pytest.raises(stage.StageError):
        stage.controls(boost_code=8)


def stage_lines(mismatch):
    """The tx_stage instance of the bench netlist, continuation lines joined."""
    lines = stage.netlist(mismatch)
    first = next(k for k, line in enumerate(lines) if line.startswith("Xstage"))
    last = first + 1
    while lines[last].startswith("+"):
        last += 1
    return " ".join(line.lstrip("+ ") for line in lines[first:last])


def test_mismatch_goes_on_the_stage_instance():
    instance = stage_lines({"driver_cml": {"dv_swp": 0.02, "dv_swn": -0.0125}, "strongarm": {"dv_inp": 0.001}})
    assert instance.split()[-4:] == ["tx_stage", "dv_cmp_inp=1.0000m", "dv_drv_swn=-12.5000m", "dv_drv_swp=20.0000m"]
    assert stage_lines(None).split()[-1] == "tx_stage"


def test_unknown_hook_or_cell_raises():
    with pytest.raises(stage.StageError, match="dv_tail"):
        stage.netlist({"driver_cml": {"dv_tail": 0.02}})
    with pytest.raises(stage.StageError, match="mux4_cml"):
        stage.netlist({"mux4_cml": {"dv_s0": 0.02}})


def subcircuit(text, name):
    """Header words and body statements of one subcircuit, continuation lines joined."""
    statements = []
    for line in text.splitlines():
        if line.startswith("+") and statements:
            statements[-1] += " " + line[1:]
        elif line.strip() and not line.startswith("*"):
            statements.append(line)
    start = next(k for k, line in enumerate(statements) if line.split()[:2] == [".subckt", name])
    end = next(k for k in range(start, len(statements)) if statements[k].split()[0] == ".ends")
    return statements[start].split()[2:], statements[start + 1:end]


def test_stage_netlist_passes_every_hook_to_its_cell():
    header, body = subcircuit(stage.STAGE_PATH.read_text(), "tx_stage")
    declared = {word.split("=")[0]: word.split("=")[1] for word in header if "=" in word}
    expected = {stage.stage_parameter(cell, hook) for cell, hooks in stage.MISMATCH_HOOKS.items() for hook in hooks}
    assert set(declared) == expected
    assert set(declared.values()) == {"0"}

    instances = {line.split()[0]: line.split() for line in body if line.startswith("X")}
    for cell, hooks in stage.MISMATCH_HOOKS.items():
        words = next(words for words in instances.values() if cell in words)
        passed = dict(word.split("=") for word in words if "=" in word)
        assert passed == {hook: "{" + stage.stage_parameter(cell, hook) + "}" for hook in hooks}


def test_saved_vectors_reach_into_the_stage_instance():
    header, body = subcircuit(stage.STAGE_PATH.read_text(), "tx_stage")
    instances = {line.split()[0].lower() for line in body if line.startswith("X")}
    assert stage.DRIVER.split(".")[1] in instances
    assert stage.COMPARATOR.split(".")[1] in instances
    nets = {word for line in body for word in line.split()}
    assert {"prep", "pren"} <= nets


def _toggle_wave(offset, amplitude=0.1, delay=15e-12):
    """Pads' difference for the driver pattern: each bit a level, moved by delay, plus an offset."""
    time = np.arange(0, stage.STOP, 0.5e-12)
    index = np.clip(((time - stage.START - delay) // stage.UI).astype(int), 0, len(stage.PATTERN) - 1)
    levels = np.where(np.array(stage.PATTERN)[index] == 1, amplitude, -amplitude)
    return time, levels + offset


def test_toggle_mean_reads_the_offset_of_the_1010():
    time, value = _toggle_wave(0.03)
    assert stage.toggle_mean(time, value) == pytest.approx(0.03, abs=0.002)
    time, value = _toggle_wave(-0.2)
    assert stage.toggle_mean(time, value) == pytest.approx(-0.2, abs=0.002)


def test_edges_are_found_when_an_offset_keeps_the_difference_off_zero():
    time, value = _toggle_wave(-0.2, delay=15e-12)
    centred = value - stage.toggle_mean(time, value)
    delay = boost.edge_delay(time, centred, stage.toggle_edges(), stage.UI)
    assert delay == pytest.approx(15e-12, abs=0.6e-12)
    with pytest.raises(MeasureError):
        boost.edge_delay(time, value, stage.toggle_edges(), stage.UI)


def test_toggle_mean_needs_the_whole_toggle_part():
    time, value = _toggle_wave(0.0)
    short = time < stage.bit_start(stage.COUNTED_END - 2)
    with pytest.raises(MeasureError):
        stage.toggle_mean(time[short], value[short])


# settling

def _settling_wave(zero_tail=0.0, tau=200e-12, supply_step=0.0, toggle_gain=1.0, delay=20e-12, offset=0.0):
    """Pads and supply for the driver pattern. After the falling edge the zeros carry a tail
    zero_tail * exp(-t / tau) on top of -0.1 V; the supply is 20 mA, supply_step higher in the
    last span of the ones; the second half of the counted 1010 is toggle_gain times the first;
    offset moves both levels, as a full-scale trim does."""
    time = np.arange(0, stage.STOP, 0.5e-12)
    index = np.clip(((time - stage.START - delay) // stage.UI).astype(int), 0, len(stage.PATTERN) - 1)
    bits = np.array(stage.PATTERN)[index]
    counted = stage.TOGGLE_START + stage.SETTLE_BITS
    second_half = index >= counted + (stage.COUNTED_END - counted) // 2
    amplitude = np.where(second_half, 0.1 * toggle_gain, 0.1)
    pads = np.where(bits == 1, amplitude, -amplitude)
    edge = stage.bit_start(stage.LEAD_RUN) + delay
    in_zeros = (time >= edge) & (index < stage.TOGGLE_START)
    pads[in_zeros] -= zero_tail * np.exp(-(time[in_zeros] - edge) / tau)
    pads += offset
    supply = np.full_like(time, 0.02)
    (_, last) = stage.run_windows()["one"]
    supply[(time >= last[0]) & (time <= last[1])] += supply_step
    wave = {"time": time, "v(padp)": pads / 2, "v(padn)": -pads / 2, stage.SUPPLY: supply}
    return wave, delay


def _exponential_mean(amplitude, tau, edge, first, last):
    return amplitude * tau * (np.exp(-(first - edge) / tau) - np.exp(-(last - edge) / tau)) / (last - first)


def test_settling_reads_nothing_on_settled_runs():
    moves = stage.settling(*_settling_wave())
    assert set(moves) == {"level_one", "supply_one", "level_zero", "supply_zero", "toggle"}
    assert max(moves.values()) < 1e-6
    stage.require_settled(moves, "settled")


def test_settling_reads_a_known_tail_on_the_zeros():
    tau, tail, delay = 400e-12, 0.05, 20e-12
    moves = stage.settling(*_settling_wave(zero_tail=tail, tau=tau, delay=delay))
    edge = stage.bit_start(stage.LEAD_RUN) + delay
    before, last = stage.run_windows()["zero"]
    level_before = -0.1 - _exponential_mean(tail, tau, edge, *before)
    level_last = -0.1 - _exponential_mean(tail, tau, edge, *last)
    expected = abs(level_last - level_before) / ((0.1 - level_last) / 2)
    assert moves["level_zero"] == pytest.approx(expected, rel=0.02)
    assert moves["level_one"] < 1e-6
    with pytest.raises(MeasureError, match="level_zero"):
        stage.require_settled(moves, "code 7")


def test_settling_takes_level_moves_against_the_swing_not_the_level():
    tau, tail = 300e-12, 0.05
    plain = stage.settling(*_settling_wave(zero_tail=tail, tau=tau))
    trimmed = stage.settling(*_settling_wave(zero_tail=tail, tau=tau, offset=0.099))
    assert trimmed["level_zero"] == pytest.approx(plain["level_zero"], rel=1e-6)
    assert trimmed["level_one"] < 1e-6
    wave, delay = _settling_wave()
    wave["v(padp)"], wave["v(padn)"] = wave["v(padn)"], wave["v(padp)"]
    with pytest.raises(MeasureError, match="right way"):
        stage.settling(wave, delay)


def test_settling_keeps_the_ones_and_the_zeros_apart():
    moves = stage.settling(*_settling_wave(supply_step=0.1e-3))
    assert moves["supply_one"] == pytest.approx(0.1 / 20.1, rel=0.02)
    assert moves["supply_zero"] < 1e-6


def test_settling_reads_the_1010_halves_in_either_order():
    rising = stage.settling(*_settling_wave(toggle_gain=1.01))["toggle"]
    falling = stage.settling(*_settling_wave(toggle_gain=0.99))["toggle"]
    assert rising == pytest.approx(0.01 / 1.01, rel=0.02)
    assert falling == pytest.approx(0.01 / 0.99, rel=0.02)


def test_bits_after_the_counted_1010_are_left_out():
    wave, delay = _settling_wave()
    last = np.clip(((wave["time"] - stage.START - delay) // stage.UI).astype(int), 0, None) >= stage.COUNTED_END
    wave["v(padp)"][last] *= 0.9
    wave["v(padn)"][last] *= 0.9
    assert stage.settling(wave, delay)["toggle"] < 1e-6
    assert stage.COUNTED_END < len(stage.PATTERN)


def test_settling_limit():
    stage.require_settled({"toggle": stage.SETTLED * 0.9}, "under")
    with pytest.raises(MeasureError, match="toggle"):
        stage.require_settled({"toggle": stage.SETTLED * 1.1, "level_one": 0.0}, "over")
    with pytest.raises(MeasureError):
        stage.require_settled({"toggle": float("nan")}, "garbled")


def test_settling_needs_the_whole_record():
    wave, delay = _settling_wave()
    short = wave["time"] < stage.bit_start(stage.LEAD_RUN - 1)
    with pytest.raises(MeasureError):
        stage.settling({name: values[short] for name, values in wave.items()}, delay)
    del wave[stage.SUPPLY]
    with pytest.raises(KeyError):
        stage.settling(wave, delay)


def test_runs_are_long_enough_for_their_spans():
    for before, last in stage.run_windows().values():
        assert before[1] == pytest.approx(last[0])
        assert before[0] > stage.START + stage.UI
    assert stage.LONG_RUN > 4 * stage.LONG_RUN_CENTRES
    assert stage.SETTLE_BITS < stage.TOGGLE_BITS


# level after a 1010 burst

def _burst_wave(burst_tail=0.0, edge_tail=0.0, tau=300e-12, delay=20e-12, offset=0.0):
    """Pads for the driver pattern at +-0.1 V. The zeros after the lead run's falling edge carry
    edge_tail * exp(-t / tau), and the zeros after the 1010's last falling edge burst_tail times
    the same."""
    time = np.arange(0, stage.STOP, 0.5e-12)
    index = np.clip(((time - stage.START - delay) // stage.UI).astype(int), 0, len(stage.PATTERN) - 1)
    pads = np.where(np.array(stage.PATTERN)[index] == 1, 0.1, -0.1)
    for bit, tail, last in ((stage.LEAD_RUN, edge_tail, stage.TOGGLE_START), (stage.BURST_END - 1, burst_tail, None)):
        edge = stage.bit_start(bit) + delay
        inside = (time >= edge) & (index < (last or len(stage.PATTERN) + 1))
        pads[inside] += tail * np.exp(-(time[inside] - edge) / tau)
    pads += offset
    return {"time": time, "v(padp)": pads / 2, "v(padn)": -pads / 2}


def _tail_mean(tail, tau, span, edge_bit, delay=20e-12):
    edge = stage.bit_start(edge_bit) + delay
    return _exponential_mean(tail, tau, edge, *span)


def test_burst_move_reads_a_known_tail_after_the_burst():
    tau = 300e-12
    after_burst, _ = stage.burst_windows()
    expected = _tail_mean(0.02, tau, after_burst, stage.BURST_END - 1) / 0.1
    move = stage.burst_move(_burst_wave(burst_tail=0.02, tau=tau))
    assert move == pytest.approx(expected, rel=0.02)
    assert stage.burst_move(_burst_wave(burst_tail=0.04, tau=tau)) == pytest.approx(2 * expected, rel=0.02)


def test_burst_move_takes_out_the_step_response_of_a_single_edge():
    assert stage.burst_move(_burst_wave()) < 1e-9
    assert stage.burst_move(_burst_wave(burst_tail=0.05, edge_tail=0.05, tau=400e-12)) < 1e-4


def test_burst_move_reads_either_sign_and_either_edge():
    tau = 400e-12
    above = stage.burst_move(_burst_wave(burst_tail=0.01, tau=tau))
    below = stage.burst_move(_burst_wave(burst_tail=-0.01, tau=tau))
    on_edge = stage.burst_move(_burst_wave(edge_tail=0.01, tau=tau))
    assert above > 1e-4
    assert below == pytest.approx(above, rel=1e-6)
    assert on_edge == pytest.approx(above, rel=0.02)


def test_burst_move_is_a_share_of_the_swing_not_of_the_level():
    tau = 400e-12
    plain = stage.burst_move(_burst_wave(burst_tail=0.01, tau=tau))
    assert stage.burst_move(_burst_wave(burst_tail=0.01, tau=tau, offset=0.095)) == pytest.approx(plain, rel=1e-6)
    wave = _burst_wave()
    wave["v(padp)"], wave["v(padn)"] = wave["v(padn)"], wave["v(padp)"]
    with pytest.raises(MeasureError, match="right way"):
        stage.burst_move(wave)


def test_burst_move_needs_the_run_after_the_burst():
    wave = _burst_wave(burst_tail=0.01)
    short = wave["time"] < stage.burst_windows()[0][1] - stage.UI
    with pytest.raises(MeasureError):
        stage.burst_move({name: values[short] for name, values in wave.items()})
    del wave["v(padn)"]
    with pytest.raises(KeyError):
        stage.burst_move(wave)


def test_burst_windows_sit_in_zeros_past_the_counted_1010():
    after_burst, after_edge = stage.burst_windows()
    for span, first_zero, end in ((after_burst, stage.BURST_END - 1, len(stage.PATTERN)),
                                  (after_edge, stage.LEAD_RUN, stage.TOGGLE_START)):
        first, last = (int(round((instant - stage.START) / stage.UI)) for instant in span)
        assert first - first_zero == stage.AFTER_SKIP
        assert last <= end and not any(stage.PATTERN[first_zero:last])
    assert stage.PATTERN[stage.BURST_END - 2] == 1
    assert stage.bit_start(stage.COUNTED_END) < after_burst[0]
    # through the mux the lanes move for the 1010's first edge lead_bits ahead of it
    assert after_edge[1] <= stage.bit_start(stage.TOGGLE_START - stage.THROUGH_MUX.lead_bits)


def test_worst_burst_move_in_either_order():
    low, high = {"burst_move": 0.0004}, {"burst_move": 0.0011}
    assert stage.worst_burst_move({"code 0": low, "code 7": high}) == ("code 7", 0.0011)
    assert stage.worst_burst_move({"code 7": high, "code 0": low}) == ("code 7", 0.0011)
    assert stage.worst_burst_move({"code 0": high, "code 7": low}) == ("code 0", 0.0011)


def test_worst_burst_move_fails_on_a_missing_or_garbled_move():
    with pytest.raises(MeasureError):
        stage.worst_burst_move({})
    with pytest.raises(MeasureError, match="code 3"):
        stage.worst_burst_move({"code 0": {"burst_move": 0.001}, "code 3": {"burst_move": float("nan")}})
    with pytest.raises(KeyError):
        stage.worst_burst_move({"code 0": {"boost": 1.0}})


# the pre-driver's poles

def _single_pole(tau, gain=2.0):
    frequency = np.logspace(8, np.log10(2e11), 200)
    return frequency, gain / np.abs(1 + 1j * 2 * np.pi * frequency * tau)


def test_pole_time_constant_of_a_single_pole():
    for tau in (8e-12, 16e-12):
        assert stage.pole_time_constant(*_single_pole(tau)) == pytest.approx(tau, rel=0.01)


def test_pole_time_constant_takes_the_first_fall_of_two_poles():
    frequency, first = _single_pole(20e-12)
    _, second = _single_pole(5e-12, gain=1.0)
    tau = stage.pole_time_constant(frequency, first * second)
    # two poles fall 3 dB together a little below the slower one's corner
    assert 20e-12 < tau < 24e-12


def test_pole_time_constant_fails_without_a_fall_or_on_garbled_input():
    frequency = np.logspace(8, 11, 50)
    with pytest.raises(MeasureError):
        stage.pole_time_constant(frequency, np.ones_like(frequency))
    frequency, magnitude = _single_pole(10e-12)
    broken = magnitude.copy()
    broken[5] = np.nan
    with pytest.raises(MeasureError):
        stage.pole_time_constant(frequency, broken)
    with pytest.raises(MeasureError):
        stage.pole_time_constant(frequency[::-1], magnitude[::-1])
    with pytest.raises(MeasureError):
        stage.pole_time_constant(frequency[:1], magnitude[:1])


def test_share_1010_reads_a_known_share():
    # long runs at 0.1, the 1010 at 0.07, so the share is 0.7
    time = np.arange(0, stage.STOP, 0.5e-12)
    delay = 15e-12
    index = np.clip(((time - stage.START - delay) // stage.UI).astype(int), 0, len(stage.PATTERN) - 1)
    in_toggle = (index >= stage.TOGGLE_START) & (index < stage.BURST_END)
    amplitude = np.where(in_toggle, 0.07, 0.1)
    value = np.where(np.array(stage.PATTERN)[index] == 1, amplitude, -amplitude)
    assert stage.share_1010(time, value) == pytest.approx(0.7, rel=1e-3)
    with pytest.raises(MeasureError):
        stage.share_1010(time, -value)


# the deck through the mux

def test_path_delay_reads_a_delay_longer_than_a_ui():
    for delay in (15e-12, 55e-12, 95e-12):
        time, value = _toggle_wave(0.0, delay=delay)
        assert stage.path_delay(time, value) == pytest.approx(delay, abs=0.6e-12)


def test_path_delay_does_not_take_inverted_data_for_a_later_edge():
    time, value = _toggle_wave(0.0, delay=30e-12)
    inverted = stage.path_delay(time, -value)
    assert inverted == pytest.approx(30e-12, abs=0.6e-12)
    # the 1010 read on inverted data then comes out negative, which the boost refuses
    centres, bits = stage.toggle_centres(inverted)
    assert boost.amplitude_at(time, -value, centres, bits) < 0


def test_path_delay_fails_without_a_lone_edge_after_the_lead_run():
    time, value = _toggle_wave(0.0)
    with pytest.raises(MeasureError):
        stage.path_delay(time, np.abs(value))
    short = time < stage.bit_start(stage.LEAD_RUN)
    with pytest.raises(MeasureError):
        stage.path_delay(time[short], value[short])


def _pwl_level(line, instant):
    """Level of a PWL source line at an instant, from its points."""
    text = line[line.index("PWL(") + 4:line.rindex(")")].split()
    times = [float(word.rstrip("p")) * 1e-12 for word in text[0::2]]
    return float(np.interp(instant, times, [float(word) for word in text[1::2]]))


def test_lane_sources_carry_each_lane_its_own_bits():
    vdd = 0.7
    sources = {line.split()[0]: line for line in stage.lane_sources(vdd) if line.startswith("Vsrc")}
    assert sorted(sources) == [f"Vsrc_lane{lane}" for lane in range(stage.LANES)]
    for n in range(len(stage.PATTERN)):
        lane = n % stage.LANES
        # the flop takes the bit one phase period after the lane's change, 120 ps ahead of its window
        taken = stage.bit_start(n) - 120e-12
        assert _pwl_level(sources[f"Vsrc_lane{lane}"], taken) == pytest.approx(stage.PATTERN[n] * vdd)


def test_mux_netlist_clocks_each_lane_flop_one_phase_after_its_own():
    lines = stage.mux_netlist()
    flops = {line.split()[0]: line.split() for line in lines if line.startswith("Xflop")}
    for lane, phase in enumerate(("ck90", "ck180", "ck270", "ck0")):
        words = flops[f"Xflop{lane}"]
        assert words[2] == f"l{phase}" and words[3:5] == [f"l{lane}", f"l{lane}b"] and words[-1] == "outflop"
    buffers = {line.split()[1]: line.split()[2] for line in lines if line.startswith("Xbuf")}
    assert buffers == {phase: f"l{phase}" for phase in ("ck0", "ck90", "ck180", "ck270")}


def test_probes_through_the_mux_reach_into_tx_output():
    header, body = subcircuit(stage.OUTPUT_PATH.read_text(), "tx_output")
    instances = {line.split()[0].lower(): line.split() for line in body if line.startswith("X")}
    prefix, inner = stage.THROUGH_MUX.stage.split(".")
    assert prefix == "xout" and instances[inner][-1] == "tx_stage"
    assert instances[inner][1:3] == [name[len("v(xout."):-1] for name in stage.THROUGH_MUX.data]
    assert instances["xmux"][-1] == "mux4_cml"


def test_deck_through_the_mux_takes_no_mismatch():
    with pytest.raises(stage.StageError):
        stage.pattern_deck("h", "n", 0.7, 0, 0, "d.txt", {"driver_cml": {"dv_swp": 0.02}}, through_mux=True)
    text = stage.pattern_deck("h", "n", 0.7, 7, 0, "d.txt", through_mux=True)
    assert "tx_output" in text and "Rsp srcp" not in text
    assert f"save {' '.join(stage.THROUGH_MUX.saved)}" in text


def test_lead_bits_move_the_long_run_reading_ahead_of_the_next_edge():
    # a kick on the last bits of each run, as a lane change feeds through the mux, is left out
    time, value = _toggle_wave(0.0, delay=20e-12)
    index = np.clip(((time - stage.START - 20e-12) // stage.UI).astype(int), 0, len(stage.PATTERN) - 1)
    kicked = value.copy()
    for end in (stage.LEAD_RUN, stage.LEAD_RUN + stage.LONG_RUN):
        kicked[(index >= end - 2) & (index < end)] *= 0.9
    lead = stage.THROUGH_MUX.lead_bits
    assert stage.share_1010(time, kicked, lead) == pytest.approx(1.0, rel=1e-3)
    assert stage.share_1010(time, kicked) > 1.05
    assert stage.share_1010(time, kicked, lead) == pytest.approx(stage.share_1010(time, value, lead), rel=1e-6)
