import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import lump_couplings  # noqa: E402

CELL = """.subckt cell A B VSS
X0 A B VSS sky130_fd_pr__res_high_po_0p35 l=49.29
Cw0 A B 1.5e-16
Cw1 A VSS 2e-15
Cw2 B c 3e-16
Cw3 VSS c 1e-17
.ends
"""


def totals(lines):
    total = {}
    for line in lines:
        fields = line.split()
        if fields and fields[0].lower().startswith("c"):
            value = lump_couplings.farads(fields[3])
            for net in fields[1:3]:
                total[net] = total.get(net, 0.0) + value
    return total


def test_a_small_coupling_goes_to_ground_at_both_ends():
    out, lumped = lump_couplings.lump(CELL.splitlines(keepends=True), 0.2e-15)
    assert lumped == 1
    assert not any(line.startswith("Cw0 ") for line in out)
    grounded = {line.split()[1]: float(line.split()[3]) for line in out if line.startswith("Clump")}
    assert grounded == {"A": pytest.approx(1.5e-16), "B": pytest.approx(1.5e-16)}


def test_larger_couplings_and_ground_caps_stay():
    out, _ = lump_couplings.lump(CELL.splitlines(keepends=True), 0.2e-15)
    assert "Cw2 B c 3e-16\n" in out
    assert "Cw1 A VSS 2e-15\n" in out
    assert "Cw3 VSS c 1e-17\n" in out


def test_every_net_keeps_its_total():
    lines = CELL.splitlines(keepends=True)
    out, _ = lump_couplings.lump(lines, 0.5e-15)
    before, after = totals(lines), totals(out)
    for net in ("A", "B", "c"):
        assert after[net] == pytest.approx(before[net])


def test_devices_keep_their_order_and_the_grounds_close_the_cell():
    out, _ = lump_couplings.lump(CELL.splitlines(keepends=True), 0.2e-15)
    assert out[0].startswith(".subckt") and out[1].startswith("X0 ")
    assert out[-1].startswith(".ends") and out[-2].startswith("Clump")


def test_threshold_is_a_bound_not_a_factor():
    lines = CELL.splitlines(keepends=True)
    assert lump_couplings.lump(lines, 0.15e-15)[1] == 0
    assert lump_couplings.lump(lines, 0.16e-15)[1] == 1
    assert lump_couplings.lump(lines, 0.31e-15)[1] == 2


def test_units_are_read():
    assert lump_couplings.farads("1.5f") == pytest.approx(1.5e-15)
    assert lump_couplings.farads("2e-16") == pytest.approx(2e-16)
    assert lump_couplings.farads("0.3pF") == pytest.approx(3e-13)


def test_garbled_input_fails(tmp_path):
    with pytest.raises(lump_couplings.LumpError):
        lump_couplings.lump([".subckt c A VSS\n", "Cw0 A B one\n", ".ends\n"], 1e-15)
    with pytest.raises(lump_couplings.LumpError):
        lump_couplings.lump([".subckt c A VSS\n", "Cw0 A B\n", ".ends\n"], 1e-15)
    with pytest.raises(lump_couplings.LumpError):
        lump_couplings.lump([".subckt c A VSS\n", "Cw0 A B 1e-16\n"], 1e-15)
    empty = tmp_path / "empty.spice"
    empty.write_text("* nothing\n")
    assert lump_couplings.main([str(empty), str(tmp_path / "out.spice")]) == 1
    assert lump_couplings.main([str(tmp_path / "absent.spice"), str(tmp_path / "out.spice")]) == 1
