"""The kit map: names, units, multiplier policy, model loading; an unknown kit is a clear error."""

import pytest

from conloop import ConloopError
from conloop.kits import get_kit


def test_sky130_record():
    kit = get_kit("sky130")
    assert kit.nmos == "sky130_fd_pr__nfet_01v8"
    assert kit.pmos == "sky130_fd_pr__pfet_01v8"
    assert kit.cap == "sky130_fd_pr__cap_mim_m3_1"
    assert kit.vdd == 1.8
    assert kit.format_length(16) == "16"          # plain um: the models set scale=1u
    assert kit.mult_with_m                         # mismatch follows mult (R3)
    assert [c.name for c in kit.corners] == ["tt", "ss_hot", "ss_cold", "ff_hot", "ff_cold"]
    assert kit.corners[1].vdd == pytest.approx(1.62) and kit.corners[3].vdd == pytest.approx(1.98)


def test_sg13g2_record():
    kit = get_kit("sg13g2")
    assert (kit.nmos, kit.pmos, kit.cap) == ("sg13_lv_nmos", "sg13_lv_pmos", "cap_cmim")
    assert kit.vdd == 1.2
    assert kit.format_length(16) == "16u"
    assert not kit.mult_with_m


def test_unknown_kit_is_a_clear_error():
    with pytest.raises(ConloopError, match="unknown kit 'nokit'.*sg13g2, sky130"):
        get_kit("nokit")


def test_models_follow_signoff(pdk_root):
    lines = get_kit("sky130").model_lines("tt", mismatch=True)
    assert ".param MC_MM_SWITCH=1" in lines
    assert any("combined/continuous/models_fet.spice" in l for l in lines)
    assert any(l.endswith("rescap/res_typical__cap_typical.spice") for l in lines)
    ss = get_kit("sky130").model_lines("ss")
    assert any(l.endswith("rescap/res_high__cap_high.spice") for l in ss)
    assert ".param MC_MM_SWITCH=0" in ss
    ihp = get_kit("sg13g2").model_lines("ff", mismatch=True)
    assert ihp[0].endswith("cornerMOSlv.lib mos_ff_mismatch")


def test_missing_pdk_root_is_a_clear_error(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(ConloopError, match="PDK_ROOT is not set"):
        get_kit("sky130").model_lines("tt")


def test_pdk_root_without_kit(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(ConloopError, match="no SKY130 models"):
        get_kit("sky130").model_lines("tt")


def test_unknown_process_corner(pdk_root):
    with pytest.raises(ConloopError, match="unknown process corner 'xx'"):
        get_kit("sky130").model_lines("xx")
