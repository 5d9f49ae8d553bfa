"""The flow's netlist written as kit cells."""
import pytest

from gen_sequencer_gates import cell_pins, subcircuit, wire_caps

LIBRARY = """\
.subckt sky130_fd_sc_hd__dfrtp_1 CLK D RESET_B VGND VNB VPB VPWR Q
.ends
.subckt sky130_fd_sc_hd__nor2b_1 A B_N VGND VNB VPB VPWR Y
.ends
.subckt sky130_fd_sc_hd__clkbuf_2 A VGND VNB VPB VPWR X
.ends
"""

NETLIST = """\
module agoram_sequencer (clk, rst_n, en, ce_in, pd, sleep, ready, ce_out);
 input clk;
 output pd;
 wire \\state[0] ;
 sky130_fd_sc_hd__nor2b_1 _2_ (.A(clock_hold),
    .B_N(clk),
    .Y(gated_clk));
 sky130_fd_sc_hd__dfrtp_1 \\state[0]$_DFF_PN0_  (.D(\\next_state[0] ),
    .Q(\\state[0] ),
    .RESET_B(rst_n),
    .CLK(gated_clk));
 sky130_fd_sc_hd__clkbuf_2 clkload0 (.A(gated_clk));
 sky130_fd_sc_hd__tapvpwrvgnd_1 TAP_1 ();
endmodule
"""

SPEF = """\
*C_UNIT 1 PF
*NAME_MAP
*1 gated_clk
*2 state\\[0\\]
*D_NET *1 0.0021
*D_NET *2 0.0005
"""


def instance_lines(text):
    return [line for line in text.splitlines() if line.startswith("x")]


def test_cells_in_kit_pin_order():
    lines = instance_lines(subcircuit(NETLIST, cell_pins(LIBRARY), "6_final.v"))
    assert lines == [
        "x_2_ clock_hold clk vss vss vdd vdd gated_clk sky130_fd_sc_hd__nor2b_1",
        "xstate_0___dff_pn0_ gated_clk next_state_0_ rst_n vss vss vdd vdd state_0_ sky130_fd_sc_hd__dfrtp_1",
        "xclkload0 gated_clk vss vss vdd vdd open_clkload0_x sky130_fd_sc_hd__clkbuf_2",
    ]


def test_wire_capacitance_in_femtofarads():
    caps = wire_caps(SPEF)
    assert caps == pytest.approx({"gated_clk": 2.1, "state_0_": 0.5})
    text = subcircuit(NETLIST, cell_pins(LIBRARY), "6_final.v", caps)
    assert "cw_gated_clk gated_clk vss 2.100f" in text
    assert "cw_state_0_ state_0_ vss 0.500f" in text


def test_spef_in_other_units_fails():
    with pytest.raises(ValueError):
        wire_caps(SPEF.replace("1 PF", "1 FF"))


def test_unknown_cell_fails():
    with pytest.raises(ValueError):
        subcircuit(NETLIST.replace("clkbuf_2", "clkbuf_16"), cell_pins(LIBRARY), "6_final.v")


def test_unknown_pin_fails():
    with pytest.raises(ValueError):
        subcircuit(NETLIST.replace(".B_N(clk)", ".B(clk)"), cell_pins(LIBRARY), "6_final.v")


@pytest.mark.parametrize("garbled", [" assign pd = net5;\n", " sky130_fd_sc_hd__clkbuf_2 (.A(x));\n"])
def test_garbled_netlist_fails(garbled):
    with pytest.raises(ValueError):
        subcircuit(NETLIST.replace("endmodule", garbled + "endmodule"), cell_pins(LIBRARY), "6_final.v")
    with pytest.raises(ValueError):
        subcircuit("module agoram_sequencer (clk);\nendmodule\n", cell_pins(LIBRARY), "6_final.v")
