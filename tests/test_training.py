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
