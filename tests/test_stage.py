import pytest

from ustro import stage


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


def test_mismatch_hooks_go_on_their_cell():
    lines = stage.netlist({"driver_cml": {"dv_swp": 0.02, "dv_swn": -0.0125}})
    driver = next(line for line in lines if line.startswith("Xdrv"))
    assert driver.endswith("driver_cml dv_swn=-12.5000m dv_swp=20.0000m")
    with pytest.raises(stage.StageError):
        stage.netlist({"driver_cml": {"dv_tail": 0.02}})
