from types import SimpleNamespace

import pytest

from ustro import training


def test_plant_keeps_the_sign_of_each_score():
    characterisation = SimpleNamespace(lsb_mv=1.27, offsets_mv=[3.0, 4.5, 6.0, 7.5, 9.0, 10.5, 12.0, 13.5])
    scores = [-212.63, -0.04, 0.04, 75.17, -6.7034, 14.696, 0.0, 181.64]
    params = training.plant_parameters(characterisation, scores)
    assert params["scores_mv"] == pytest.approx([-212.6, 0.0, 0.0, 75.2, -6.7, 14.7, 0.0, 181.6])
    assert params["scores_mv"][0] < 0 and params["scores_mv"][4] < 0
    assert params["offset_mv"] == 3.0
    assert params["boost_offset_mv"] == pytest.approx([0.0, 1.5, 3.0, 4.5, 6.0, 7.5, 9.0, 10.5])


def _result(state, cause, code=3):
    return {"state": state, "cause": cause, "boost_code": code, "trim_code": -2, "word_clocks_to_mission": 34455}


def test_outcome_in_mission_takes_the_trained_code():
    assert training.outcome(_result(training.MISSION, 0, 5), 8) == (5, False)


def test_outcome_with_no_open_eye_goes_on_at_the_best_code():
    assert training.outcome(_result(7, training.TRAIN_NO_EYE, 2), 8) == (2, True)


@pytest.mark.parametrize("cause", [1, 2, 3, 5])
def test_outcome_of_any_other_failure_stops(cause):
    with pytest.raises(training.TrainingError, match="not MISSION"):
        training.outcome(_result(7, cause), 8)


def test_outcome_without_a_cause_stops():
    result = _result(7, 0)
    del result["cause"]
    with pytest.raises(training.TrainingError):
        training.outcome(result, 8)


@pytest.mark.parametrize("key", ["state", "boost_code", "trim_code", "word_clocks_to_mission"])
def test_outcome_with_a_missing_field_fails(key):
    result = _result(training.MISSION, 0)
    del result[key]
    with pytest.raises(training.TrainingError, match=key):
        training.outcome(result, 8)


@pytest.mark.parametrize("code", [-1, 8])
def test_outcome_with_a_code_out_of_range_fails(code):
    with pytest.raises(training.TrainingError, match="boost code"):
        training.outcome(_result(training.MISSION, 0, code), 8)
