"""Tests of the datasheet generator's reading code."""

import json
import shutil
import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "doc"))
import datasheet  # noqa: E402

CASE = ROOT / "tests" / "cases" / "datasheet"
CORNERS = ["tt", "ss_cold", "ff_hot"]


def row(**settings):
    base = dict(name="row", bench="bench", unit="mV", about="", corners=CORNERS)
    return datasheet.Row(**(base | settings))


def values(*numbers, corner="tt"):
    return [datasheet.Value("row", f"{corner} sample {index}", corner, number, "mV", "schematic")
            for index, number in enumerate(numbers, 1)]


class Folder:
    """A copy of the test case in a temporary folder, laid out as a run."""

    def __enter__(self):
        self.folder = Path(tempfile.mkdtemp())
        (self.folder / "spec").mkdir()
        shutil.copy(CASE / "values.csv", self.folder / "spec" / "values.csv")
        shutil.copy(CASE / "report.json", self.folder / "report.json")
        for picture in ("haush_ota_layout.png", "haush_cmfb_layout.png"):
            (self.folder / picture).write_bytes(b"")
        return self.folder

    def __exit__(self, *exception):
        shutil.rmtree(self.folder)


def write(folder, partial=True):
    return datasheet.write(folder, folder, CASE / "case.toml", CASE / "pending", "0000000", partial)


class Table(unittest.TestCase):
    def test_case_gives_its_table(self):
        rows, corners = datasheet.read_rows(CASE / "case.toml")
        found = datasheet.read_values(CASE / "values.csv", corners)
        report = datasheet.read_report(CASE / "report.json")
        pending = datasheet.read_pending(CASE / "pending")
        lines, reasons = datasheet.row_table(rows, corners, found, report, pending, "case")
        self.assertEqual(lines, (CASE / "table.md").read_text().splitlines())
        self.assertEqual(reasons, ["slow corner still open", "the model is not built yet"])

    def test_bench_without_a_run_folder_says_not_run(self):
        rows, corners = datasheet.read_rows(CASE / "case.toml")
        found = datasheet.read_values(CASE / "values.csv", corners)
        report = datasheet.read_report(CASE / "report.json")
        lines, _ = datasheet.row_table(rows, corners, found, report, {}, "case", {("hold", "tt"), ("hold", "ff_hot")})
        self.assertEqual(lines[2].split(" | ")[2:5], ["0.00600", "not run", "0.0104"])
        self.assertEqual(lines[3].split(" | ")[2:5], ["not run"] * 3)

    def test_run_folders_name_their_corner(self):
        with tempfile.TemporaryDirectory() as folder:
            for name in ("hold/tt", "hold/ss_cold", "offset/ff_hot_sample_3", "strike_loops/tt_struck_34"):
                (Path(folder) / "spec" / name).mkdir(parents=True)
            self.assertEqual(datasheet.benches_run(Path(folder), CORNERS),
                             {("hold", "tt"), ("hold", "ss_cold"), ("offset", "ff_hot"), ("strike_loops", "tt")})

    def test_corners_are_described_from_the_configuration(self):
        self.assertEqual(datasheet.corner_words(CASE / "case.toml"),
                         "tt (tt devices at 1.8 V and 27 C), ss_cold (ss devices at 1.71 V and 0 C with resistors high "
                         "and capacitors high) and ff_hot (ff devices at 1.89 V and 85 C)")

    def test_curve_names_the_corners_it_lacks(self):
        with tempfile.TemporaryDirectory() as folder:
            run = Path(folder)
            self.assertEqual(datasheet.curve_sources(run, "settling"), ({}, "the run holds no model bench"))
            (run / "spec" / "model" / "tt").mkdir(parents=True)
            (run / "spec" / "model" / "tt" / "hold_step.csv").write_text("time_ns,vout_v\n")
            found, why = datasheet.curve_sources(run, "settling")
        self.assertEqual(list(found), ["tt"])
        self.assertEqual(why, "the model bench wrote no hold_step.csv at ss_cold, ff_hot")

    def test_crossing_outside_the_sweep_reads_as_a_bound(self):
        with tempfile.TemporaryDirectory() as folder:
            run = Path(folder)
            for corner, text in (("tt", "critical_charge_above_pc = 1\n"), ("ss_cold", "critical_charge_below_pc = 0.01\n")):
                (run / "spec" / "model" / corner).mkdir(parents=True)
                (run / "spec" / "model" / corner / "command.log").write_text("model: sweep\n" + text)
            bounds = datasheet.sweep_bounds(run, CORNERS)
            self.assertEqual(bounds, {("model", "tt", "critical_charge_pc"): "above 1",
                                      ("model", "ss_cold", "critical_charge_pc"): "below 0.0100"})
            (run / "spec" / "model" / "tt" / "command.log").write_text("critical_charge_above_pc = one\n")
            with self.assertRaisesRegex(datasheet.DatasheetError, "not a number"):
                datasheet.sweep_bounds(run, CORNERS)

    def test_own_rows_follow_the_included_rows(self):
        rows, corners = datasheet.read_rows(CASE / "case.toml")
        self.assertEqual(corners, CORNERS)
        self.assertEqual([one.own for one in rows], [False] * 6 + [True])
        self.assertEqual(rows[3].corners, ["tt"])

    def test_datasheet_says_what_is_missing(self):
        with Folder() as folder:
            missing = write(folder)
            text = (folder / "datasheet.md").read_text()
        self.assertIn("Generated by doc/datasheet.py", text.splitlines()[0])
        self.assertIn("This curve is missing: the run holds no model bench.", text)
        self.assertIn("This curve is missing: the run holds no top bench.", text)
        self.assertEqual(len(missing), 4)

    def test_missing_curve_fails_unless_partial(self):
        with Folder() as folder:
            with self.assertRaisesRegex(datasheet.DatasheetError, "curves without data"):
                write(folder, partial=False)
            self.assertFalse((folder / "datasheet.md").exists())
            self.assertEqual(sorted(path.name for path in folder.iterdir() if path.name.startswith(("datasheet", "."))), [])
            write(folder, partial=True)
            self.assertTrue((folder / "datasheet_offsets.png").is_file())


class Worst(unittest.TestCase):
    def test_upper_limit_takes_the_largest_in_either_order(self):
        for numbers in ((0.2, 0.7), (0.7, 0.2)):
            found = [datasheet.Value("row", f"tt struck={index}", "tt", number, "mV", "schematic") for index, number in enumerate(numbers)]
            self.assertEqual(datasheet.summarize(row(high=1.0), found).text, "0.700")

    def test_lower_limit_takes_the_smallest_in_either_order(self):
        for numbers in ((64.9, 72.0), (72.0, 64.9)):
            self.assertEqual(datasheet.summarize(row(low=60), values(*numbers)).text, "64.9")

    def test_two_sided_limit_takes_the_least_margin(self):
        for numbers in ((-3.5, 1.0), (1.0, -3.5)):
            self.assertEqual(datasheet.summarize(row(low=-4, high=4), values(*numbers)).low, -3.5)
        for numbers in ((-1.0, 3.9), (3.9, -1.0)):
            self.assertEqual(datasheet.summarize(row(low=-4, high=4), values(*numbers)).low, 3.9)

    def test_samples_give_a_range_in_either_order(self):
        for numbers in ((-2.7, 0.4, 2.8), (2.8, 0.4, -2.7)):
            cell = datasheet.summarize(row(low=-4, high=4, samples=3), values(*numbers))
            self.assertEqual((cell.low, cell.high, cell.text), (-2.7, 2.8, "-2.70 to 2.80"))

    def test_no_value_says_none(self):
        self.assertEqual(datasheet.summarize(row(high=1), []).text, "none")

    def test_untitled_row_takes_its_description_to_the_first_break(self):
        self.assertEqual(datasheet.short_title("least distance between copies; edge to edge"), "Least distance between copies")
        self.assertEqual(datasheet.short_title("flip-flops of any copy still unknown at a clock edge after reset, counted over every edge"),
                         "Flip-flops of any copy still unknown at a clock edge after reset")

    def test_format_keeps_three_digits(self):
        self.assertEqual([datasheet.fmt(number) for number in (2.9, 0.47, 151.2, 68.44, -0.04, 0.0002, 57.0)],
                         ["2.90", "0.470", "151", "68.4", "-0.0400", "2.00e-04", "57"])


class Pending(unittest.TestCase):
    def test_keys_match_rows_and_items(self):
        pending = {"haush:spec:function": "a", "haush:spec:model_*": "b", "model": "c", "other:spec:power": "d"}
        self.assertEqual(datasheet.pending_reason(pending, "haush", "function"), "a")
        self.assertIsNone(datasheet.pending_reason(pending, "haush", "function_typical"))
        self.assertEqual(datasheet.pending_reason(pending, "haush", "model_sfdr"), "b")
        self.assertIsNone(datasheet.pending_reason(pending, "haush", "power"))


class Broken(unittest.TestCase):
    def garbled(self, text, pattern):
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "values.csv"
            path.write_text(text)
            with self.assertRaisesRegex(datasheet.DatasheetError, pattern):
                datasheet.read_values(path, CORNERS)

    def test_missing_values_fail(self):
        with self.assertRaisesRegex(datasheet.DatasheetError, "no such file"):
            datasheet.read_values(CASE / "absent.csv", CORNERS)

    def test_garbled_values_fail(self):
        header = "row,where,value,unit,netlist\n"
        self.garbled("", "header")
        self.garbled("row,where,value\nhold_error,tt,0.1\n", "header")
        self.garbled(header + "hold_error,tt,zero,mV,schematic\n", "not a number")
        self.garbled(header + "hold_error,tt,nan,mV,schematic\n", "not finite")
        self.garbled(header + "hold_error,tt,0.1,mV\n", "4 fields")
        self.garbled(header + "hold_error,typical,0.1,mV,schematic\n", "names no corner")
        self.garbled(header + "hold_error,tt,0.1,mV,drawn\n", "unknown netlist")

    def test_row_outside_the_configuration_fails(self):
        rows, corners = datasheet.read_rows(CASE / "case.toml")
        stranger = [datasheet.Value("gain", "tt", "tt", 70.0, "dB", "schematic")]
        report = datasheet.read_report(CASE / "report.json")
        with self.assertRaisesRegex(datasheet.DatasheetError, "gain"):
            datasheet.row_table(rows, corners, stranger, report, {}, "case")

    def test_unit_unlike_the_configuration_fails(self):
        rows, corners = datasheet.read_rows(CASE / "case.toml")
        report = datasheet.read_report(CASE / "report.json")
        with self.assertRaisesRegex(datasheet.DatasheetError, "hold_error in 'uV'"):
            datasheet.row_table(rows, corners, [datasheet.Value("hold_error", "tt", "tt", 6.0, "uV", "schematic")], report, {}, "case")

    def test_missing_or_garbled_report_fails(self):
        with Folder() as folder:
            (folder / "report.json").unlink()
            with self.assertRaisesRegex(datasheet.DatasheetError, "no such file"):
                write(folder)
            (folder / "report.json").write_text("{\"verdict\": \"PASS\"")
            with self.assertRaises(datasheet.DatasheetError):
                write(folder)
            (folder / "report.json").write_text(json.dumps({"verdict": "PASS", "checks": {}}))
            with self.assertRaisesRegex(datasheet.DatasheetError, "no spec check"):
                write(folder)

    def test_missing_pending_list_fails(self):
        with self.assertRaisesRegex(datasheet.DatasheetError, "no such file"):
            datasheet.read_pending(CASE / "absent")

    def test_missing_layout_picture_fails(self):
        with Folder() as folder:
            (folder / "haush_ota_layout.png").unlink()
            with self.assertRaisesRegex(datasheet.DatasheetError, "haush_ota_layout.png"):
                write(folder)


class Curves(unittest.TestCase):
    """Each plot from a small made-up file, under 60 kB, and failing on a garbled one."""

    def setUp(self):
        self.folder = Path(tempfile.mkdtemp())
        self.plotter = datasheet.Plotter(self.folder, "commit 0000000")

    def tearDown(self):
        shutil.rmtree(self.folder)

    def file(self, name, text):
        path = self.folder / name
        path.write_text(text)
        return path

    def small(self, path):
        self.assertTrue(0 < path.stat().st_size < 60_000, path)

    def test_settling(self):
        rows = "".join(f"{time},{0.5 * (1 - 0.9 ** time):.7f}\n" for time in range(0, 96, 5))
        paths = {corner: self.file(f"{corner}.csv", "time_ns,vout_v\n" + rows) for corner in CORNERS}
        self.small(datasheet.plot_settling(self.plotter, paths, "test"))
        self.file("tt.csv", "time_ns,vout\n0,0\n1,0.1\n")
        with self.assertRaisesRegex(datasheet.DatasheetError, "no column vout_v"):
            datasheet.plot_settling(self.plotter, paths, "test")

    def test_strikes(self):
        text = "source,charge_pc,struck_error_mv,next_error_mv\n"
        text += "".join(f"model,{charge},{40 * charge},{0.2 * charge}\n" for charge in (0.01, 0.1, 1.0))
        text += "transistors,0.5,21,0.1\n"
        self.small(datasheet.plot_strikes(self.plotter, {"tt": self.file("strikes.csv", text)}, "test"))
        garbled = self.file("garbled.csv", text.replace("transistors", "schematic"))
        with self.assertRaisesRegex(datasheet.DatasheetError, "sources"):
            datasheet.plot_strikes(self.plotter, {"tt": garbled}, "test")

    def test_spectrum(self):
        text = "frequency_mhz,power_db\n" + "".join(f"{0.01 * index},{-90 + 90 * (index == 50)}\n" for index in range(200))
        self.small(datasheet.plot_spectrum(self.plotter, self.file("spectrum.csv", text), 70.0, "test"))
        with self.assertRaisesRegex(datasheet.DatasheetError, "not a number"):
            datasheet.plot_spectrum(self.plotter, self.file("bad.csv", text.replace("-90", "low", 1)), None, "test")

    def test_offsets_pair_each_sample(self):
        rows, corners = datasheet.read_rows(CASE / "case.toml")
        found = datasheet.read_values(CASE / "values.csv", corners)
        self.small(datasheet.plot_offsets(self.plotter, found, corners, "test"))
        with self.assertRaisesRegex(datasheet.DatasheetError, "no offset sample"):
            datasheet.plot_offsets(self.plotter, [value for value in found if value.row != "offset_untrimmed"], corners, "test")

    def test_wakeup(self):
        lines = [f"{index * 5e-9:.4e} {0.3 * (index > 40)} 0.3 0 {1.8 * (index > 20)} 0 1.8 0 0 0 0" for index in range(120)]
        path = self.file("wakeup.txt", " time vout vin cal ready pd t4 t3 t2 t1 t0\n" + "\n".join(lines) + "\n")
        self.small(datasheet.plot_wakeup(self.plotter, path, 0.3, 2.9, "test"))
        path = self.file("short.txt", " time vout vin cal ready pd t4 t3 t2 t1 t0\n" + "\n".join(lines[:30]) + "\n")
        with self.assertRaisesRegex(datasheet.DatasheetError, "end of a hold"):
            datasheet.plot_wakeup(self.plotter, path, 0.3, 2.9, "test")


class Wakeup(unittest.TestCase):
    def trace(self, folder, lines):
        path = Path(folder) / "wakeup.txt"
        path.write_text(" time vout vin cal ready pd t4 t3 t2 t1 t0\n" + "".join(line + "\n" for line in lines))
        return path

    def test_trim_code_reads_t4_as_the_top_bit(self):
        with tempfile.TemporaryDirectory() as folder:
            path = self.trace(folder, ["0 0 0 0 0 1.8 0 0 0 0 0",
                                       "1e-6 0 0 1.8 0 0 1.8 0 0 0 0",
                                       "2e-6 0 0 0 1.8 0 0 0 0 0 1.8",
                                       "3e-6 0 0 0 1.8 0 1.8 1.8 0 1.8 1.7"])
            table = datasheet.read_table(path, ["time", "cal", "ready", "pd", "t4", "t3", "t2", "t1", "t0"], comma=False)
            code, threshold = datasheet.trim_code(table)
        self.assertEqual(code, [0, 16, 1, 27])
        self.assertAlmostEqual(threshold, 0.9)

    def test_short_or_garbled_trace_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            path = self.trace(folder, ["0 0 0 0 0 1.8 0 0 0 0 0"])
            with self.assertRaisesRegex(datasheet.DatasheetError, "fewer than two"):
                datasheet.read_table(path, ["time", "vout"], comma=False)
            path = self.trace(folder, ["0 0 0 0 0 1.8 0 0 0 0", "1e-6 0 0 0 0 1.8 0 0 0 0 0"])
            with self.assertRaisesRegex(datasheet.DatasheetError, "10 fields"):
                datasheet.read_table(path, ["time", "vout"], comma=False)
            with self.assertRaisesRegex(datasheet.DatasheetError, "no column strobe"):
                datasheet.read_table(path, ["time", "strobe"], comma=False)


if __name__ == "__main__":
    unittest.main()
