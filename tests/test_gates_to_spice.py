# ---------------------------------------------------------------------------
# test_gates_to_spice  gate netlist typed out as kit-cell SPICE
# ---------------------------------------------------------------------------

import pathlib
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "tools"))

import gates_to_spice as gates  # noqa: E402

VERILOG = (CASES / "gates_small.v").read_text()
KIT = (CASES / "gates_kit.spice").read_text()


def lines():
    text, _, _ = gates.to_spice(VERILOG, KIT)
    return text.splitlines()


def test_ports_keep_module_order_with_buses_from_the_left_index():
    assert lines()[0] == ".subckt small CLK A_1 A_0 Y Q_1 Q_0 VPWR VGND"


def test_pins_follow_the_kit_order_and_bodies_go_to_the_supplies():
    assert "x1 A_1 A_0 VGND VGND VPWR VPWR Q_1 sky130_fd_sc_hd__nand2_1" in lines()


def test_assigned_output_takes_over_the_internal_net():
    body = lines()
    assert "x2 CLK Q_1 VGND VGND VPWR VPWR Y sky130_fd_sc_hd__dfxtp_1" in body
    assert "x3 Y VGND VGND VPWR VPWR Q_0 sky130_fd_sc_hd__inv_1" in body
    assert not any("state" in line for line in body)


def test_constant_on_an_internal_net_goes_to_the_rail():
    verilog = VERILOG.replace("assign Y = \\state[0] ;", "assign \\state[0] = 1'h1;")
    assert "x3 VPWR VGND VGND VPWR VPWR Q_0 sky130_fd_sc_hd__inv_1" in gates.to_spice(verilog, KIT)[0]


def test_port_tied_straight_to_a_rail_fails():
    with pytest.raises(gates.NetlistError, match="joined"):
        gates.to_spice(VERILOG.replace("assign Q[1] = _0_;", "assign Q[1] = 1'h0;"), KIT)


def test_command_line_writes_a_netlist(tmp_path):
    out = tmp_path / "small.spice"
    done = subprocess.run([sys.executable, str(ROOT / "tools" / "gates_to_spice.py"),
                           str(CASES / "gates_small.v"), str(CASES / "gates_kit.spice"), str(out)],
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    assert ".subckt small" in out.read_text()
    assert out.read_text().rstrip().endswith(".ends")


def test_cell_missing_from_the_kit_fails():
    with pytest.raises(gates.NetlistError, match="not in the kit"):
        gates.to_spice(VERILOG.replace("inv_1", "inv_9"), KIT)


def test_unconnected_input_pin_fails():
    with pytest.raises(gates.NetlistError, match="pin B"):
        gates.to_spice(VERILOG.replace(".B(A[0]),", ""), KIT)


def test_pin_unknown_to_the_kit_cell_fails():
    with pytest.raises(gates.NetlistError, match="lacks"):
        gates.to_spice(VERILOG.replace(".B(A[0]),", ".B(A[0]), .C(A[0]),"), KIT)


def test_garbled_netlist_fails(tmp_path):
    broken = tmp_path / "broken.v"
    broken.write_text(VERILOG.replace("endmodule", ""))
    done = subprocess.run([sys.executable, str(ROOT / "tools" / "gates_to_spice.py"),
                           str(broken), str(CASES / "gates_kit.spice"), str(tmp_path / "out.spice")],
                          capture_output=True, text=True)
    assert done.returncode != 0
    assert not (tmp_path / "out.spice").exists()


def test_missing_input_file_fails(tmp_path):
    done = subprocess.run([sys.executable, str(ROOT / "tools" / "gates_to_spice.py"),
                           str(tmp_path / "absent.v"), str(CASES / "gates_kit.spice"), str(tmp_path / "out.spice")],
                          capture_output=True, text=True)
    assert done.returncode != 0


def test_open_output_of_a_load_cell_gets_its_own_node():
    # the flow's clock-tree load cells have no output connection
    load = "  sky130_fd_sc_hd__inv_1 clkload0 (.A(CLK));\nendmodule"
    body, _, count = gates.to_spice(VERILOG.replace("endmodule", load), KIT)
    line = next(l for l in body.splitlines() if l.startswith("xclkload0 "))
    assert "clkload0_Y_open" in line.split()
    assert count == 4


def test_escaped_instance_name_with_brackets_is_typed_with_underscores():
    body, _, _ = gates.to_spice(VERILOG.replace("dfxtp_1 _2_ (", "dfxtp_1 \\CODE[0]$_DFF_PN0_  ("), KIT)
    assert any(l.startswith("xCODE_0_$_DFF_PN0 ") for l in body.splitlines())


# ------------------------------ routed wires --------------------------------

SPEF = (CASES / "gates_small.spef").read_text()


def wire_caps(spef):
    text, _, _ = gates.to_spice(VERILOG, KIT, loads=gates.spef_loads(spef))
    return {line.split()[1]: line.split()[3] for line in text.splitlines() if line.startswith("Cwire")}


def test_routed_nets_take_their_spef_totals_in_femtofarads():
    # the escaped register net and the assigned net land on the ports that replace them
    assert wire_caps(SPEF) == {"CLK": "2.1f", "A_1": "0.35f", "Q_1": "1.2f", "Y": "0.5f"}


def test_spef_in_femtofarads_is_not_scaled():
    assert wire_caps(SPEF.replace("*C_UNIT 1 PF", "*C_UNIT 1 FF"))["CLK"] == "0.0021f"


@pytest.mark.parametrize("spef, message", [
    (SPEF.replace("*C_UNIT 1 PF\n", ""), "C_UNIT"),
    (SPEF.replace("*D_NET *2 0.00035", "*D_NET *2 0.35pf"), "capacitance"),
    (SPEF.replace("*4 state\\[0\\]", "*4 other\\[0\\]"), "not in the netlist"),
    ("\n".join(l for l in SPEF.splitlines() if not l.startswith("*D_NET")), "no D_NET"),
])
def test_garbled_spef_fails(spef, message):
    with pytest.raises(gates.NetlistError, match=message):
        wire_caps(spef)


# ------------------------------- port order ---------------------------------

def test_port_order_of_another_netlist_is_taken():
    # the flow writes scalar ports first; the RTL's order comes back
    flow = VERILOG.replace("module small(CLK, A, Y, Q);", "module small(Y, CLK, Q, A);")
    order = gates.parse(VERILOG)[1]
    assert gates.to_spice(flow, KIT)[0].splitlines()[0] == ".subckt small Y CLK Q_1 Q_0 A_1 A_0 VPWR VGND"
    assert gates.to_spice(flow, KIT, order=order)[0].splitlines()[0] == \
        ".subckt small CLK A_1 A_0 Y Q_1 Q_0 VPWR VGND"


def test_port_order_naming_other_ports_fails():
    order = [(name.replace("Y", "Z"), direction) for name, direction in gates.parse(VERILOG)[1]]
    with pytest.raises(gates.NetlistError, match="port order"):
        gates.to_spice(VERILOG, KIT, order=order)
