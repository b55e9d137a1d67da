import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
import cosim_netlist  # noqa: E402


def module(outputs=2):
    return {"ports": {"clk": {"direction": "input", "bits": [2]},
                      "sel": {"direction": "output", "bits": list(range(10, 10 + outputs))},
                      "rd": {"direction": "output", "bits": [3]}}}


def test_ports_follow_the_given_order():
    found = cosim_netlist.bits(module(), ["clk", "rd", "sel"])
    assert [spice for _, spice, _ in found] == ["clk", "rd", "sel_0", "sel_1"]


def test_vectors_are_concatenated_in_port_order():
    found = cosim_netlist.bits(module(), ["clk", "rd", "sel"])
    text = cosim_netlist.wrapper("ctrl", found, [])
    assert "assign to_spice = {rd, sel[0], sel[1]};" in text
    assert "output [2:0] to_spice" in text


def test_tied_outputs_leave_the_wrapper_and_get_tie_cells():
    found = cosim_netlist.bits(module(), ["clk", "rd", "sel"])
    assert "assign to_spice = {rd, sel[0]};" in cosim_netlist.wrapper("ctrl", found, ["sel_1"])
    spice = cosim_netlist.subcircuit("ctrl", found, Path("/x/ctrl.vvp"), ["sel_1"])
    assert "xtie0 VSS VSS VDD VDD open_tie0 sel_1 sky130_fd_sc_hd__conb_1" in spice
    assert "[d_rd d_sel_0]" in spice and "d_sel_1" not in spice


def test_wrong_port_list_is_refused():
    with pytest.raises(SystemExit):
        cosim_netlist.bits(module(), ["clk", "sel"])


def test_too_many_outputs_are_refused(tmp_path, monkeypatch):
    design = tmp_path / "d.json"
    design.write_text(__import__("json").dumps({"modules": {"ctrl": module(outputs=33)}}))
    argv = ["cosim_netlist.py", str(design), "--top", "ctrl", "--ports", "clk sel rd", "--model", "m.vvp",
            "--verilog", str(tmp_path / "w.v"), "--spice", str(tmp_path / "w.spice")]
    monkeypatch.setattr(sys, "argv", argv)
    with pytest.raises(SystemExit, match="at most 32"):
        cosim_netlist.main()
    monkeypatch.setattr(sys, "argv", argv + ["--tied-low", "sel_0 sel_1"])
    cosim_netlist.main()
    monkeypatch.setattr(sys, "argv", argv + ["--tied-low", "missing_pin"])
    with pytest.raises(SystemExit, match="names no output"):
        cosim_netlist.main()
