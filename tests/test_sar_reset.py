import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import sar_reset  # noqa: E402

RTL = os.path.join(os.path.dirname(__file__), "..", "rtl", "sar_cal.sv")


def broken_copy(tmp_path, old, new):
    text = open(RTL).read()
    assert old in text
    path = tmp_path / "sar_cal.sv"
    path.write_text(text.replace(old, new))
    return str(path)


def test_the_logic_resets_every_output(tmp_path):
    assert sar_reset.run(os.path.abspath(RTL), str(tmp_path)) == 0


def test_a_code_register_without_reset_is_counted(tmp_path):
    # six code bits stay unknown at both checks
    rtl = broken_copy(tmp_path, "            code         <= MID_CODE;\n", "")
    assert sar_reset.run(rtl, str(tmp_path / "run")) == 12


def test_a_synchroniser_without_reset_is_counted(tmp_path):
    rtl = broken_copy(tmp_path, "if (!arst_n) sync <= 2'b00;\n        else         sync",
                      "sync")
    assert sar_reset.run(rtl, str(tmp_path / "run")) > 0


def test_rtl_that_does_not_compile_fails(tmp_path):
    rtl = broken_copy(tmp_path, "endmodule", "")
    with pytest.raises(sar_reset.ResetError):
        sar_reset.run(rtl, str(tmp_path / "run"))


def test_the_command_exits_non_zero_on_a_failure(tmp_path):
    assert sar_reset.main(["--rtl", str(tmp_path / "missing.sv"), "--out", str(tmp_path)]) != 0


@pytest.mark.parametrize("log", ["", "unknowns = 1\nunknowns = 0\n", "unknowns = x\n"])
def test_a_missing_or_garbled_count_fails(log):
    with pytest.raises(sar_reset.ResetError):
        sar_reset.unknowns(log)
