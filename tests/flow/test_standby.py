"""Tests of the standby include of the routed controller."""

import os
import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "flow"))

import standby  # noqa: E402

LIBERTY = """
library (kit) {
  /* comment with ( and { */
  cell ("sky130_fd_sc_hd__clkbuf_2") {
    area : 7.5;
    pin ("A") { direction : "input"; capacitance : 0.002; }
    pin ("X") {
      direction : "output";
      function : "(A)";
      timing () { values ("1.0, 2.0", \\
        "3.0, 4.0"); }
    }
  }
  cell ("sky130_fd_sc_hd__and2_1") {
    pin ("A") { direction : "input"; }
    pin ("B") { direction : "input"; }
    pin ("X") { direction : "output"; function : "(A&B)"; }
  }
  cell ("sky130_fd_sc_hd__dfrtp_1") {
    ff ("IQ","IQ_N") { clear : "!RESET_B"; clocked_on : "CLK"; next_state : "D"; }
    pin ("CLK") { direction : "input"; clock : "true"; }
    pin ("D") { direction : "input"; }
    pin ("Q") { direction : "output"; function : "IQ"; }
    pin ("RESET_B") { direction : "input"; }
  }
  cell ("sky130_fd_sc_hd__dlxtn_1") {
    latch ("IQ","IQ_N") { data_in : "D"; enable : "!GATE_N"; }
    pin ("D") { direction : "input"; }
    pin ("GATE_N") { direction : "input"; }
    pin ("Q") { direction : "output"; function : "IQ"; }
  }
  cell ("sky130_fd_sc_hd__sdfxtp_1") {
    ff ("IQ","IQ_N") { clocked_on : "CLK"; next_state : "(D&!SCE)|(SCD&SCE)"; }
    pin ("CLK") { direction : "input"; }
    pin ("Q") { direction : "output"; function : "IQ"; }
  }
}
"""

MASTERS = ["sky130_fd_sc_hd__clkbuf_2", "sky130_fd_sc_hd__and2_1", "sky130_fd_sc_hd__dfrtp_1",
           "sky130_fd_sc_hd__dlxtn_1"]

# clk feeds a buffer, whose output clocks an AND gate and a latch, and the
# AND gate's output clocks a flip-flop
NETLIST = """* routed
.subckt haush_ctrl clk pd_req vdd vss
xbuffer clk vss vss vdd vdd clknet sky130_fd_sc_hd__clkbuf_2
xgate clknet enable vss vss vdd vdd gated sky130_fd_sc_hd__and2_1
xlatch reset_n clknet vss vss vdd vdd enable sky130_fd_sc_hd__dlxtn_1
xflop gated data reset_n vss vss vdd vdd data sky130_fd_sc_hd__dfrtp_1
xinverse pd_req vss vss vdd vdd reset_n sky130_fd_sc_hd__clkbuf_2
xfill vss vss vdd vdd sky130_fd_sc_hd__fill_1
.ends haush_ctrl

.subckt sky130_fd_sc_hd__clkbuf_2 A VGND VNB VPB VPWR X
X0 X A VGND VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u
X1 X A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=420000u
+ l=150000u
.ends
.subckt sky130_fd_sc_hd__and2_1 A B VGND VNB VPB VPWR X
X0 X A VGND VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u
.ends
.subckt sky130_fd_sc_hd__dlxtn_1 D GATE_N VGND VNB VPB VPWR Q
X0 Q D VGND VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u
.ends
.subckt sky130_fd_sc_hd__dfrtp_1 CLK D RESET_B VGND VNB VPB VPWR Q
X0 Q D VGND VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u
.ends
.subckt sky130_fd_sc_hd__fill_1 VGND VNB VPB VPWR
.ends
"""

DESIGN = """instance xbuffer buffer
instance xgate copies[0].copy/gate
instance xlatch latch
instance xflop flop
instance xinverse inverse
instance xfill fill
net clk 9.5e-15
net clknet 1.25e-14
net gated 2.0e-16
net enable 7.0e-15
net data 1e-15
net reset_n 3e-15
"""


def power_down(clock_level, flop_clock=0):
    """Pin values of the example in power-down, as the logic simulation prints them."""
    values = {
        "xbuffer": {"A": clock_level, "X": clock_level},
        "xgate": {"A": clock_level, "B": 0, "X": 0},
        "xlatch": {"D": 0, "GATE_N": clock_level, "Q": 0},
        "xflop": {"CLK": flop_clock, "D": 0, "RESET_B": 0, "Q": 0},
        "xinverse": {"A": 0, "X": 0},
    }
    return "\n".join(f"state {clock_level} {name} {pin} {value}"
                     for name, pins in values.items() for pin, value in pins.items())


def example():
    ports, instances, subckts = standby.read_netlist(NETLIST)
    cells = standby.read_liberty(LIBERTY, MASTERS)
    _names, caps = standby.read_design(DESIGN)
    return ports, instances, subckts, cells, caps


class Reading(unittest.TestCase):
    def test_netlist(self):
        ports, instances, subckts = standby.read_netlist(NETLIST)
        self.assertEqual(ports, ["clk", "pd_req", "vdd", "vss"])
        self.assertEqual(len(instances), 6)
        self.assertEqual(standby.device_count(subckts["sky130_fd_sc_hd__clkbuf_2"][1]), 2)
        self.assertEqual(standby.device_count(subckts["sky130_fd_sc_hd__fill_1"][1]), 0)
        self.assertIn("l=150000u", subckts["sky130_fd_sc_hd__clkbuf_2"][1][1])

    def test_netlist_faults(self):
        with self.assertRaises(standby.StandbyError):
            standby.read_netlist(NETLIST.replace(".subckt haush_ctrl", ".subckt other"))
        with self.assertRaises(standby.StandbyError):
            standby.read_netlist(NETLIST.replace("xgate clknet enable vss", "xgate clknet vss"))
        with self.assertRaises(standby.StandbyError):
            standby.read_netlist(NETLIST.replace(".subckt sky130_fd_sc_hd__fill_1", ".subckt missing_fill"))

    def test_design(self):
        names, caps = standby.read_design(DESIGN)
        self.assertEqual(names["xgate"], "copies[0].copy/gate")
        self.assertAlmostEqual(caps["clknet"], 1.25e-14, delta=1e-18)
        for garbled in ("net clk -1e-15", "net clk 1e-15 extra", "wire clk 1e-15", "net clk many"):
            with self.assertRaises(standby.StandbyError):
                standby.read_design(DESIGN + garbled + "\n")
        with self.assertRaises(standby.StandbyError):
            standby.read_design("")

    def test_liberty(self):
        cells = standby.read_liberty(LIBERTY, MASTERS)
        self.assertEqual(cells["sky130_fd_sc_hd__and2_1"]["inputs"], ["A", "B"])
        flop = cells["sky130_fd_sc_hd__dfrtp_1"]["storage"]
        self.assertEqual((flop["kind"], flop["clock"], flop["data"], flop["clear"]),
                         ("ff", ("CLK", 1), ("D", 1), ("RESET_B", 0)))
        latch = cells["sky130_fd_sc_hd__dlxtn_1"]["storage"]
        self.assertEqual((latch["kind"], latch["clock"]), ("latch", ("GATE_N", 0)))
        self.assertTrue(standby.is_buffer(cells["sky130_fd_sc_hd__clkbuf_2"]))
        self.assertFalse(standby.is_buffer(cells["sky130_fd_sc_hd__and2_1"]))

    def test_liberty_faults(self):
        with self.assertRaises(standby.StandbyError):
            standby.read_liberty(LIBERTY, ["sky130_fd_sc_hd__nand2_1"])
        with self.assertRaises(standby.StandbyError):
            standby.read_liberty(LIBERTY, ["sky130_fd_sc_hd__sdfxtp_1"])
        with self.assertRaises(standby.StandbyError):
            standby.read_liberty(LIBERTY.replace('direction : "input"; }', 'direction : "input" }', 1), MASTERS)

    def test_states(self):
        states = standby.read_states(power_down(0) + "\nother line\n" + power_down(1))
        self.assertEqual(states[1]["xlatch"]["GATE_N"], 1)
        self.assertEqual(states[0]["xlatch"]["GATE_N"], 0)
        with self.assertRaises(standby.StandbyError):
            standby.read_states(power_down(0) + "\n" + power_down(1).replace("xflop Q 0", "xflop Q x"))
        with self.assertRaises(standby.StandbyError):
            standby.read_states(power_down(0) + "\nstate 1 xflop Q\n" + power_down(1))
        with self.assertRaises(standby.StandbyError):
            standby.read_states(power_down(0))


class Preludes(unittest.TestCase):
    def setUp(self):
        self.cells = standby.read_liberty(LIBERTY, MASTERS)

    def test_flop_stores_one_on_a_rising_edge(self):
        waves = standby.input_waves(self.cells["sky130_fd_sc_hd__dfrtp_1"],
                                    {"CLK": 1, "D": 0, "RESET_B": 1, "Q": 1})
        self.assertEqual(waves["CLK"], [(0, 0), (20, 1), (40, 1)])
        self.assertEqual(waves["D"], [(0, 1), (20, 1), (40, 0)])
        self.assertEqual(waves["RESET_B"], [(0, 1), (20, 1), (40, 1)])

    def test_flop_held_in_reset(self):
        waves = standby.input_waves(self.cells["sky130_fd_sc_hd__dfrtp_1"],
                                    {"CLK": 0, "D": 1, "RESET_B": 0, "Q": 0})
        self.assertEqual(waves["D"], [(0, 0), (20, 0), (40, 1)])
        self.assertEqual(waves["RESET_B"], [(0, 1), (20, 1), (40, 0)])

    def test_latch_stores_while_open(self):
        waves = standby.input_waves(self.cells["sky130_fd_sc_hd__dlxtn_1"], {"D": 0, "GATE_N": 1, "Q": 1})
        self.assertEqual(waves["GATE_N"], [(0, 0), (20, 1), (40, 1)])
        self.assertEqual(waves["D"], [(0, 1), (20, 1), (40, 0)])

    def test_combinational_levels(self):
        self.assertEqual(standby.input_waves(self.cells["sky130_fd_sc_hd__and2_1"], {"A": 1, "B": 0, "X": 0}),
                         {"A": 1, "B": 0})

    def test_pwl(self):
        self.assertEqual(standby.pwl([(0, 0), (20, 1), (40, 1)]),
                         "pwl(0 {0*vdd} 20n {0*vdd} 20.3n {1*vdd})")
        self.assertEqual(standby.pwl([(0, 1), (20, 1), (40, 0)]),
                         "pwl(0 {1*vdd} 40n {1*vdd} 40.3n {0*vdd})")


class Include(unittest.TestCase):
    def test_clock_path(self):
        _ports, instances, subckts, cells, _caps = example()
        path, nets, ends = standby.clock_path(instances, subckts, cells)
        self.assertEqual({name for name, _master, _nodes in path}, {"xbuffer", "xgate", "xlatch"})
        self.assertEqual(nets, ["clk", "clknet"])
        self.assertEqual(ends, {"xgate", "xlatch"})

    def test_include(self):
        ports, instances, subckts, cells, caps = example()
        states = standby.read_states(power_down(0) + "\n" + power_down(1))
        text, path, groups = standby.write_include(ports, instances, subckts, cells, states, caps)
        self.assertEqual(len(path), 3)
        self.assertEqual(sum(sum(group.values()) for group in groups.values()), 2)
        self.assertIn("let standby_count_clkbuf_2 = 2", text)
        self.assertIn("let standby_clock_clkbuf_2 = 1", text)
        self.assertIn("let standby_weight_dfrtp_1_0 = 1", text)
        self.assertNotIn("fill_1", text)
        self.assertIn("cwire_clknet clknet 0 1.2500e-14", text)
        self.assertIn("cwire_enable enable 0 7.0000e-15", text)
        self.assertIn("xgate clknet 0 0 0 vdd vdd gated sky130_fd_sc_hd__and2_1", text)
        self.assertIn("vstandby_dfrtp_1_0_reset_b standby_dfrtp_1_0_reset_b 0 pwl(0 {1*vdd} 40n {1*vdd} 40.3n {0*vdd})",
                      text)
        self.assertIn("xstandby_clkbuf_2_0 0 0 0 standby_clkbuf_2_0 standby_clkbuf_2_0 standby_clkbuf_2_0_x", text)

    def test_clock_beyond_the_path_fails(self):
        ports, instances, subckts, cells, caps = example()
        states = standby.read_states(power_down(0) + "\n" + power_down(1, flop_clock=1))
        with self.assertRaises(standby.StandbyError):
            standby.write_include(ports, instances, subckts, cells, states, caps)

    def test_open_gate_fails(self):
        ports, instances, subckts, cells, caps = example()
        text = power_down(0) + "\n" + power_down(1).replace("xgate X 0", "xgate X 1")
        with self.assertRaises(standby.StandbyError):
            standby.write_include(ports, instances, subckts, cells, standby.read_states(text), caps)

    def test_missing_wire_load_fails(self):
        ports, instances, subckts, cells, caps = example()
        del caps["clknet"]
        states = standby.read_states(power_down(0) + "\n" + power_down(1))
        with self.assertRaises(standby.StandbyError):
            standby.write_include(ports, instances, subckts, cells, states, caps)


ROUTED = """module haush_ctrl (clk, pd_req, comp, trim_load, trim_in, pd_ana, cal, preset, trim, ready);
 input clk; input pd_req; input comp; input trim_load; input [4:0] trim_in;
 output pd_ana; output cal; output preset; output [4:0] trim; output ready;
 wire clknet; wire \\copies[0].gated ; wire reset_n; wire data;
 sky130_fd_sc_hd__clkbuf_2 buffer (.A(clk), .X(clknet));
 sky130_fd_sc_hd__nand2_1 \\copies[0].gate  (.A(clknet), .B(pd_req), .Y(\\copies[0].gated ));
 sky130_fd_sc_hd__inv_1 inverse (.A(pd_req), .Y(reset_n));
 sky130_fd_sc_hd__dfrtp_1 flop (.CLK(\\copies[0].gated ), .D(comp), .RESET_B(reset_n), .Q(data));
endmodule
"""


class Logic(unittest.TestCase):
    def test_power_down_in_icarus(self):
        kit = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "sky130A/libs.ref/sky130_fd_sc_hd"
        instances = [("xbuffer", "sky130_fd_sc_hd__clkbuf_2", []), ("xgate", "sky130_fd_sc_hd__nand2_1", []),
                     ("xinverse", "sky130_fd_sc_hd__inv_1", []), ("xflop", "sky130_fd_sc_hd__dfrtp_1", [])]
        cells = {
            "sky130_fd_sc_hd__clkbuf_2": {"inputs": ["A"], "outputs": {"X": "(A)"}},
            "sky130_fd_sc_hd__nand2_1": {"inputs": ["A", "B"], "outputs": {"Y": "(!A)|(!B)"}},
            "sky130_fd_sc_hd__inv_1": {"inputs": ["A"], "outputs": {"Y": "(!A)"}},
            "sky130_fd_sc_hd__dfrtp_1": {"inputs": ["CLK", "D", "RESET_B"], "outputs": {"Q": "IQ"}},
        }
        names = {"xbuffer": "buffer", "xgate": "copies[0].gate", "xinverse": "inverse", "xflop": "flop"}
        bench = standby.state_bench(instances, cells, names)
        with tempfile.TemporaryDirectory() as work:
            routed = Path(work) / "routed.v"
            routed.write_text(ROUTED)
            states = standby.read_states(standby.run_icarus(bench, routed, kit / "verilog", work))
        self.assertEqual(states[0]["xgate"], {"A": 0, "B": 1, "Y": 1})
        self.assertEqual(states[1]["xgate"], {"A": 1, "B": 1, "Y": 0})
        self.assertEqual(states[1]["xflop"], {"CLK": 0, "D": 0, "RESET_B": 0, "Q": 0})
        self.assertEqual(states[0]["xflop"]["CLK"], 1)

    def test_broken_verilog_fails(self):
        kit = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "sky130A/libs.ref/sky130_fd_sc_hd"
        with tempfile.TemporaryDirectory() as work:
            routed = Path(work) / "routed.v"
            routed.write_text(ROUTED.replace("endmodule", ""))
            with self.assertRaises(standby.StandbyError):
                standby.run_icarus("module standby_states; endmodule\n", routed, kit / "verilog", work)


if __name__ == "__main__":
    unittest.main()
