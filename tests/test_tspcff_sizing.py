# ---------------------------------------------------------------------------
# test_tspcff_sizing.py: readers and measures of the tspcff_1 sizing study
# ---------------------------------------------------------------------------

import contextlib
import importlib.machinery
import importlib.util
import io
import unittest
from pathlib import Path

ROOT   = Path(__file__).resolve().parent.parent
CASES  = ROOT / "tests/cases/tspcff_sizing"
LOADER = importlib.machinery.SourceFileLoader("tspcff_sizing", str(ROOT / "scripts/tspcff-sizing"))
SPEC   = importlib.util.spec_from_loader(LOADER.name, LOADER)
study  = importlib.util.module_from_spec(SPEC)
LOADER.exec_module(study)


class Candidates(unittest.TestCase):

    def test_committed_candidates_read(self):
        candidates = study.read_candidates(study.CANDIDATES)
        self.assertIn("stress", candidates)
        for sizes in candidates.values():
            self.assertEqual(sorted(sizes), sorted(study.DEVICES))

    def test_from_takes_the_earlier_sizes(self):
        candidates = study.read_candidates(CASES / "good.candidates")
        self.assertEqual(candidates["longer"]["XN4"], (0.42, 0.18))
        self.assertEqual(candidates["longer"]["XP1"], candidates["base"]["XP1"])
        self.assertEqual(candidates["base"]["XN4"], (0.42, 0.15))

    def test_faulty_candidates_fail(self):
        faults = {"missing_device": "no size for XNO$",
                  "unknown_device": "XN9 is not a device",
                  "off_grid":       "0.423 um is off the 5 nm grid",
                  "narrow":         "W = 0.415 um is under the floor",
                  "short":          "L = 0.145 um is under",
                  "late_from":      "from= must come before",
                  "unknown_from":   "from=base names no earlier candidate",
                  "twice":          "base is given twice",
                  "garbled":        "'wide' is not W/L"}
        for name, message in faults.items():
            with self.subTest(name), self.assertRaisesRegex(study.StudyError, message):
                study.read_candidates(CASES / f"{name}.candidates")

    def test_floor_itself_passes(self):
        self.assertEqual(study.size("0.42/0.15", "here"), (0.42, 0.15))

    def test_missing_file_fails(self):
        with self.assertRaises(study.StudyError):
            study.read_candidates(CASES / "no_such.candidates")

    def test_source_takes_every_size(self):
        sizes = study.read_candidates(CASES / "good.candidates")["longer"]
        text = study.sized_source(study.SOURCE.read_text(), sizes)
        self.assertRegex(text, r"\nXN4 output_bar CLK output_clocked VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.18\n")
        self.assertRegex(text, r"\nXN6 output_clocked D output_down VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15\n")
        self.assertIn("* probe:", text)

    def test_sizes_keep_one_decimal(self):
        self.assertEqual([study.micrometres(value) for value in (1.0, 0.42, 0.205)], ["1.0", "0.42", "0.205"])

    def test_committed_source_is_a_candidate(self):
        candidates = study.read_candidates(study.CANDIDATES)
        text = study.SOURCE.read_text()
        self.assertTrue(any(study.sized_source(text, sizes) == text for sizes in candidates.values()))

    def test_source_without_a_device_fails(self):
        sizes = study.read_candidates(CASES / "good.candidates")["base"]
        text = "\n".join(line for line in study.SOURCE.read_text().splitlines() if not line.startswith("XN5 "))
        with self.assertRaises(study.StudyError):
            study.sized_source(text, sizes)


class Options(unittest.TestCase):

    def test_retention_corners_default_to_tt_and_ss(self):
        self.assertEqual(study.retention_processes(",".join(study.RETENTION_CORNERS)), ("tt", "ss"))

    def test_retention_corners_take_the_kit_sections(self):
        self.assertEqual(study.retention_processes("tt,ss,ff,fs"), ("tt", "ss", "ff", "fs"))
        self.assertEqual(study.retention_processes("sf"), ("sf",))

    def test_unknown_retention_corner_fails_by_name(self):
        for text in ("tt,xx", "tt,TT", "tt,", "tt_mm"):
            with self.subTest(text), self.assertRaisesRegex(study.StudyError, repr(text.split(",")[-1])):
                study.retention_processes(text)

    def test_retention_corner_given_twice_fails(self):
        with self.assertRaisesRegex(study.StudyError, "twice"):
            study.retention_processes("tt,ff,tt")

    def test_study_stops_on_an_unknown_retention_corner(self):
        errors = io.StringIO()
        with contextlib.redirect_stderr(errors):
            self.assertEqual(study.main(["--only", "lean", "--retention-corners", "ff,xx"]), 1)
        self.assertIn("'xx' is not a process", errors.getvalue())


class Retention(unittest.TestCase):

    def test_cases_cover_park_store_and_d(self):
        cases = {(park, stored, driven) for _, park, stored, driven, _ in study.RETENTION_CASES}
        self.assertEqual(cases, {(park, stored, driven) for park in ("low", "high") for stored in (0, 1)
                                 for driven in (False, True)})

    def test_nodes_are_probed_by_the_source(self):
        probe = next(line for line in study.SOURCE.read_text().splitlines() if line.startswith("* probe:"))
        for name, _, _, _, nodes in study.RETENTION_CASES:
            with self.subTest(name):
                self.assertTrue(nodes)
                self.assertLessEqual(set(nodes), set(probe.split()[2:]))
                self.assertLessEqual(set(nodes.values()), {0, 1})

    def test_output_bar_floats_when_d_turns_xn6_off(self):
        nodes = {name: nodes for name, _, _, _, nodes in study.RETENTION_CASES}
        self.assertEqual(nodes["high_1_driven"]["output_bar"], 0)
        self.assertNotIn("output_bar", nodes["high_1_held"])


class Waveforms(unittest.TestCase):

    def test_good_file_reads(self):
        waves = study.read_wrdata(CASES / "good.txt")
        self.assertEqual(waves["v(q)"], [0.0, 0.9, 1.8, 1.8])

    def test_faulty_files_fail(self):
        for name in ("garbled", "short_row", "time_back", "empty", "header_only", "no_such"):
            with self.subTest(name), self.assertRaises(study.StudyError):
                study.read_wrdata(CASES / f"{name}.txt")

    def test_missing_vector_fails(self):
        with self.assertRaises(study.StudyError):
            study.vector(study.read_wrdata(CASES / "good.txt"), "v(qn)")


class Measures(unittest.TestCase):

    TIMES = [0.0, 1.0, 2.0, 3.0]

    def test_crossing_interpolates(self):
        self.assertAlmostEqual(study.crossing(self.TIMES, [0.0, 0.0, 1.8, 1.8], 0.9, 0.5), 1.5)

    def test_crossing_past_stop_is_none(self):
        self.assertIsNone(study.crossing(self.TIMES, [0.0, 0.0, 1.8, 1.8], 0.9, 0.5, 1.2))

    def test_excursion_either_way(self):
        self.assertAlmostEqual(study.excursion(self.TIMES, [1.0, 1.3, 0.9, 1.0], 0.0, 3.0), 0.3)
        self.assertAlmostEqual(study.excursion(self.TIMES, [1.0, 1.1, 0.6, 1.0], 0.0, 3.0), 0.4)

    def test_integral_of_a_part(self):
        self.assertAlmostEqual(study.integral(self.TIMES, [1.0, 1.0, 3.0, 3.0], 0.5, 2.5), 4.0)

    def test_drift_just_short_and_just_past(self):
        high = [1.8, 1.8 - 0.179, 1.8 - 0.181, 1.0]
        self.assertEqual(study.drift_time(self.TIMES, high, 1.8, True, 0.0, 0.18), 2.0)
        low = [0.0, 0.179, 0.181, 1.0]
        self.assertEqual(study.drift_time(self.TIMES, low, 0.0, False, 0.0, 0.18), 2.0)

    def test_drift_past_own_rail_does_not_count(self):
        self.assertIsNone(study.drift_time(self.TIMES, [1.8, 2.1, 2.0, 1.9], 1.8, True, 0.0, 0.18))
        self.assertIsNone(study.drift_time(self.TIMES, [0.0, -0.3, -0.2, 0.1], 0.0, False, 0.0, 0.18))

    def test_least_time_in_both_orders(self):
        self.assertEqual(study.least([2.0, None, 1.0]), 1.0)
        self.assertEqual(study.least([1.0, None, 2.0]), 1.0)
        self.assertIsNone(study.least([None, None]))

    def test_kept_windows_follow_the_sequence(self):
        labels = [label for label, _, _ in study.kept_windows((0, 0, 1, 1, 0, 0), 6.0)]
        self.assertEqual(labels, ["rise_q0", "fall_q0", "fall_q1", "rise_q1", "fall_q1", "fall_q0", "rise_q0"])

    def test_largest_slew_stops_at_the_first_failure(self):
        captures = {(slew, load): (True, 0.0) for slew in study.RANGE_SLEWS_NS for load in study.RANGE_LOADS_FF}
        captures[(study.RANGE_SLEWS_NS[3], study.RANGE_LOADS_FF[0])] = (False, 1.0)
        self.assertEqual(study.largest_slew(captures), f"{study.RANGE_SLEWS_NS[2]:g}")


if __name__ == "__main__":
    unittest.main()
