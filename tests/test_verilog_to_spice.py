import unittest

from tarmon.verilog_to_spice import NetlistError, convert, wire_capacitance

NETLIST = r"""
module toggle (clk, rst_n, q);
 input clk;
 input rst_n;
 output [1:0] q;

 wire \state[0] ;
 wire _1_;

 (* src = "toggle.sv:9" *)
 sky130_fd_sc_hd__dfrtp_1 \state[0]$_DFF_PN0_  (.CLK(clk),
    .D(_1_),
    .RESET_B(rst_n),
    .Q(\state[0] ));
 sky130_fd_sc_hd__inv_1 _2_ (.A(\state[0] ),
    .Y(_1_));
 sky130_fd_sc_hd__buf_2 output1 (.A(\state[0] ),
    .X(q[0]));
 sky130_fd_sc_hd__buf_2 output2 (.A(_1_),
    .X(q[1]));
endmodule
"""

SPEF = r"""*SPEF "ieee 1481-1999"
*T_UNIT 1 NS
*C_UNIT 1 PF
*NAME_MAP
*1 state\[0\]
*2 q[1]
*D_NET *1 0.002
*D_NET *2 0.0005
"""

PORTS = ["clk", "rst_n", "q[1:0]"]


def cards(text):
    return {line.split()[0]: line.split()[1:] for line in text.splitlines() if line and line[0] in "xc."}


class Convert(unittest.TestCase):
    def test_kit_pin_order_and_supplies(self):
        lines = cards(convert(NETLIST, PORTS, "toggle.v"))
        self.assertEqual(lines[".subckt"], ["toggle", "clk", "rst_n", "q1", "q0", "vdd", "vss"])
        self.assertEqual(lines["xstate_0___DFF_PN0_"],
                         ["clk", "_1_", "rst_n", "vss", "vss", "vdd", "vdd", "state0", "sky130_fd_sc_hd__dfrtp_1"])
        self.assertEqual(lines["x_2_"], ["state0", "vss", "vss", "vdd", "vdd", "_1_", "sky130_fd_sc_hd__inv_1"])

    def test_wire_loads(self):
        lines = cards(convert(NETLIST, PORTS, "toggle.v", wire_capacitance(SPEF)))
        self.assertEqual(lines["cwire_state0"][:2], ["state0", "vss"])
        self.assertAlmostEqual(float(lines["cwire_state0"][2]), 2e-15)
        self.assertAlmostEqual(float(lines["cwire_q1"][2]), 0.5e-15)

    def test_port_list_must_match(self):
        with self.assertRaises(NetlistError):
            convert(NETLIST, ["clk", "q[1:0]"], "toggle.v")

    def test_open_input_fails(self):
        with self.assertRaises(NetlistError):
            convert(NETLIST.replace(".RESET_B(rst_n),", ""), PORTS, "toggle.v")

    def test_undriven_net_fails(self):
        with self.assertRaises(NetlistError):
            convert(NETLIST.replace(".Y(_1_)", ".Y(_3_)"), PORTS, "toggle.v")

    def test_unknown_cell_fails(self):
        with self.assertRaises(NetlistError):
            convert(NETLIST.replace("sky130_fd_sc_hd__inv_1", "sky130_fd_sc_hd__inv_99"), PORTS, "toggle.v")

    def test_spef_net_outside_the_netlist_fails(self):
        with self.assertRaises(NetlistError):
            convert(NETLIST, PORTS, "toggle.v", {"missing": 1e-15})


if __name__ == "__main__":
    unittest.main()
