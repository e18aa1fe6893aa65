import pytest

from ustro import stage, trim


# codes

def test_signed_codes_follow_the_sign_bit():
    assert trim.signed(0b1000_0101) == 5
    assert trim.signed(0b0000_0101) == -5
    assert trim.signed(0b10_0011, 5) == 3
    assert trim.signed(0b00_0011, 5) == -3


def test_signed_code_with_too_many_bits_fails():
    with pytest.raises(trim.TrimError):
        trim.signed(256)
    with pytest.raises(trim.TrimError):
        trim.signed(64, 5)


def test_request_gives_signed_codes():
    assert trim.parse_request("decide 1 0 1 12 0 40\n") == (1, 0, 12, -40)
    assert trim.parse_request("decide 0 1 0 3 1 7") == (0, 1, -3, 7)


@pytest.mark.parametrize("line", ["", "decide 1 0 1 12 0", "result fail=0", "decide 1 0 x 12 0 40"])
def test_garbled_request_fails(line):
    with pytest.raises((trim.TrimError, ValueError)):
        trim.parse_request(line)


def test_result_needs_every_field():
    line = "result fail=0 final=134 trip_low=134 trip_high=133 cmp_code=42 clocks=90 evaluations=44"
    assert trim.parse_result(line)["final"] == 134
    with pytest.raises(trim.TrimError):
        trim.parse_result("result fail=0 final=134")


# figures

def test_mission_offset_is_the_mean_of_the_one_and_zero_levels():
    values = {"one": 0.170, "zero": -0.150}
    assert trim.mission_offset(values, "one", "zero") == pytest.approx(0.010)
    assert trim.mission_offset({"one": 0.150, "zero": -0.170}, "one", "zero") == pytest.approx(-0.010)


def test_worst_keeps_the_largest_magnitude_in_either_order():
    assert trim.worst_by_magnitude([1.0, -3.0, 2.0]) == -3.0
    assert trim.worst_by_magnitude([2.0, -3.0, 1.0][::-1]) == -3.0
    assert trim.worst_by_magnitude([-1.0, 3.0]) == 3.0
    assert trim.worst_by_magnitude([3.0, -1.0]) == 3.0
    with pytest.raises(trim.TrimError):
        trim.worst_by_magnitude([])


def test_points_are_pad_differences():
    log = "ngspice says hello\npoint one 0.62 0.45\npoint zero 0.45 0.63\n"
    values = trim.read_points(log, ["one", "zero"])
    assert values["one"] == pytest.approx(0.17)
    assert values["zero"] == pytest.approx(-0.18)


@pytest.mark.parametrize("log", ["point one 0.62 0.45\n", "point one 0.62 0.45\npoint one 0.6 0.4\npoint zero 0.4 0.6\n",
                                 "point one 0.62\npoint zero 0.4 0.6\n", "point other 0.6 0.4\n"])
def test_missing_or_garbled_points_fail(log):
    with pytest.raises((trim.TrimError, ValueError)):
        trim.read_points(log, ["one", "zero"])


def test_points_from_a_transient_op_fail():
    log = "Note: Transient op started\nNote: Transient op finished successfully\npoint one 0.62 0.45\npoint zero 0.45 0.62\n"
    with pytest.raises(trim.TrimError):
        trim.read_points(log, ["one", "zero"])


def test_decision_reads_the_latched_level():
    assert trim.read_decision("decision out_fall 0.69 out_sample 0.70\n", 0.7) == 1
    assert trim.read_decision("decision out_fall 0.01 out_sample 0.00\n", 0.7) == 0


def test_decision_that_is_not_a_level_is_unresolved():
    with pytest.raises(trim.Unresolved):
        trim.read_decision("decision out_fall 0.35 out_sample 0.70\n", 0.7)


@pytest.mark.parametrize("log", ["", "decision out_fall 1e30 out_sample 1e30\n", "decision out_fall 0.7\n",
                                 "decision out_fall 0.7 out_sample 0.0\n",
                                 "decision out_fall 0.7 out_sample 0.7\ndecision out_fall 0.7 out_sample 0.7\n"])
def test_missing_stale_or_changing_decision_fails(log):
    with pytest.raises(trim.TrimError) as caught:
        trim.read_decision(log, 0.7)
    assert not isinstance(caught.value, trim.Unresolved)


# draws

def test_seeded_draw_is_uniform_within_the_spread_and_repeats():
    first = trim.seeded_draw(7101)
    assert first == trim.seeded_draw(7101)
    assert first != trim.seeded_draw(7102)
    values = [value for cell in first.values() for value in cell.values()]
    assert all(abs(value) <= trim.SPREAD for value in values)
    assert set(first) == set(trim.DRAWN_CELLS)
    for cell, hooks in first.items():
        assert set(hooks) == set(stage.MISMATCH_HOOKS[cell])


def test_worst_draw_signs():
    comparator = {hook: (1 if n % 2 else -1) for n, hook in enumerate(stage.MISMATCH_HOOKS["strongarm"])}
    driver = {1: {"dv_swp": 0.02, "dv_swn": -0.02}, -1: {"dv_swp": -0.02, "dv_swn": 0.02}}
    draw = trim.worst_draw(1, comparator, -1, driver, 1)

    # padp above padn: the device draining padn is the stronger one, a positive delvtrand
    assert draw["boost_cc"]["dv_p3"] == trim.SPREAD
    assert draw["boost_cc"]["dv_n3"] == -trim.SPREAD
    assert draw["driver_cml"] == driver[1]
    # MSB weak: a negative delvtrand on it, positive on the others
    assert draw["trim_dac"]["dv_src6"] == -trim.SPREAD
    assert draw["trim_dac"]["dv_src0"] == trim.SPREAD
    for hook, sign in comparator.items():
        assert draw["strongarm"][hook] == -sign * trim.SPREAD

    other = trim.worst_draw(-1, comparator, 1, driver, -1)
    assert other["boost_cc"]["dv_p3"] == -trim.SPREAD
    assert other["driver_cml"] == driver[-1]
    assert other["trim_dac"]["dv_src6"] == trim.SPREAD


def test_reversed_driver_flips_only_the_driver_pair():
    draw = {"driver_cml": {"dv_swp": 0.02, "dv_swn": -0.01}, "boost_cc": {"dv_p0": 0.02}}
    flipped = trim.reversed_driver(draw)
    assert flipped["driver_cml"] == {"dv_swp": -0.02, "dv_swn": 0.01}
    assert flipped["boost_cc"] == {"dv_p0": 0.02}
    assert draw["driver_cml"] == {"dv_swp": 0.02, "dv_swn": -0.01}
