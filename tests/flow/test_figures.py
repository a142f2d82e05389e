"""Tests of the flow bench's report reading."""

import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "flow"))

import figures  # noqa: E402

DRC_TWO = """violation type: Short
\tsrcs: net12 net40
\tbbox = ( 10.5, 20.25 ) - ( 10.7, 20.5 ) on Layer met1
violation type: EOL
\tsrcs: net7
\tbbox = ( 3, 4 ) - ( 3.2, 4.1 ) on Layer met2
"""


def report_text(slow_setup=96.4, fast_setup=98.4, slow_hold=2.1, fast_hold=0.66, cells=None):
    if cells is None:
        cells = [
            "sequential copies\\[0\\].copy/word\\[3\\]$_DFF_PP0_ sky130_fd_sc_hd__dfrtp_1 10 10 19.2 12.72",
            "sequential copies\\[1\\].copy/word\\[3\\]$_DFF_PP0_ sky130_fd_sc_hd__dfrtp_1 49.2 10 58.4 12.72",
            "sequential copies\\[2\\].copy/word\\[3\\]$_DFF_PP0_ sky130_fd_sc_hd__dfrtp_1 90 60 99.2 62.72",
            "sequential copies\\[0\\].copy/enable_latch$_DLATCH_N_ sky130_fd_sc_hd__dlxtn_1 10 30 15.52 32.72",
            "sequential copies\\[1\\].copy/enable_latch$_DLATCH_N_ sky130_fd_sc_hd__dlxtn_1 60 30 65.52 32.72",
            "sequential copies\\[2\\].copy/enable_latch$_DLATCH_N_ sky130_fd_sc_hd__dlxtn_1 110 30 115.52 32.72",
        ]
    return "\n".join([
        f"slack setup slow {slow_setup}",
        f"slack hold slow {slow_hold}",
        f"slack setup fast {fast_setup}",
        f"slack hold fast {fast_hold}",
        "unrouted_nets 1",
        "antenna_violations 2",
        *cells,
        "filter_stages 16",
        "filter_delay fast 5.494",
    ]) + "\n"


class DrcReport(unittest.TestCase):
    def test_counts_violations(self):
        self.assertEqual(figures.drc_violations(DRC_TWO), 2)

    def test_empty_report_is_clean(self):
        self.assertEqual(figures.drc_violations(""), 0)

    def test_cut_report_fails(self):
        with self.assertRaises(figures.ReportError):
            figures.drc_violations("\n".join(DRC_TWO.splitlines()[:4]))

    def test_garbled_report_fails(self):
        with self.assertRaises(figures.ReportError):
            figures.drc_violations(DRC_TWO.replace("bbox =", "box"))


class FlowReport(unittest.TestCase):
    def test_known_report(self):
        values = figures.figures(figures.read_report(report_text()), 2)
        self.assertEqual(values["violations"], 5)
        self.assertEqual(values["setup_slack_ns"], 96.4)
        self.assertEqual(values["hold_slack_ns"], 0.66)
        self.assertEqual((values["flops"], values["latches"], values["untripled"]), (3, 3, 0))
        self.assertEqual(values["filter_delay_ns"], 5.494)
        # word[3] of copies 0 and 1 lie 30 um apart side by side
        self.assertAlmostEqual(values["copy_distance_um"], 30.0)
        self.assertEqual(values["closest_cell"], "word\\[3\\]$_DFF_PP0_")

    def test_worst_slack_in_both_orders(self):
        slow_worse = figures.figures(figures.read_report(report_text(slow_setup=-1.5, slow_hold=0.2)), 0)
        fast_worse = figures.figures(figures.read_report(report_text(fast_setup=-1.5, fast_hold=0.2)), 0)
        for values in (slow_worse, fast_worse):
            self.assertEqual(values["setup_slack_ns"], -1.5)
            self.assertEqual(values["hold_slack_ns"], 0.2)

    def test_closest_pair_in_both_orders(self):
        base = report_text().splitlines()[6:12]
        for cells in (base, list(reversed(base))):
            values = figures.figures(figures.read_report(report_text(cells=cells)), 0)
            self.assertAlmostEqual(values["copy_distance_um"], 30.0)

    def test_diagonal_distance(self):
        self.assertAlmostEqual(figures.box_distance((0, 0, 1, 1), (4, 5, 6, 7)), 5.0)
        self.assertAlmostEqual(figures.box_distance((4, 5, 6, 7), (0, 0, 1, 1)), 5.0)
        self.assertEqual(figures.box_distance((0, 0, 2, 2), (1, 1, 3, 3)), 0.0)

    def test_missing_copy_is_untripled(self):
        cells = report_text().splitlines()[6:12]
        del cells[1]
        values = figures.figures(figures.read_report(report_text(cells=cells)), 0)
        self.assertEqual(values["untripled"], 1)

    def test_missing_slack_fails(self):
        text = report_text().replace("slack hold fast 0.66\n", "")
        with self.assertRaises(figures.ReportError):
            figures.read_report(text)

    def test_garbled_line_fails(self):
        with self.assertRaises(figures.ReportError):
            figures.read_report(report_text().replace("filter_delay fast 5.494", "filter_delay fast five"))

    def test_missing_file_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            flow_report = Path(folder) / "haush_ctrl.rpt"
            flow_report.write_text(report_text())
            result = subprocess.run([sys.executable, str(ROOT / "flow" / "figures.py"), str(flow_report),
                                     str(Path(folder) / "5_route_drc.rpt")], capture_output=True, text=True)
            self.assertNotEqual(result.returncode, 0)
            self.assertNotIn("violations =", result.stdout)


if __name__ == "__main__":
    unittest.main()
