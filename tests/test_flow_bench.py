import json
import os
import sys
import tempfile
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "tools"))
import flow_bench  # noqa: E402
from flow_bench import FlowError  # noqa: E402

SLACK_LOG = """OpenROAD 26Q2
[INFO ORD-0030] Using 1 thread(s).
worst slack max {setup}
worst slack min {hold}
"""

DRC_HEAD = """<?xml version="1.0" encoding="utf-8"?>
<report-database>
 <description>design rules: sg13g2_minimal | layout cell: {top}</description>
 <top-cell>{top}</top-cell>
 <categories>
  <category><name>M2.b</name></category>
 </categories>
 <items>
"""

DRC_ITEM = """  <item>
   <category>'M2.b'</category>
   <cell>pisvga_trim</cell>
   <multiplicity>{count}</multiplicity>
   <values><value>edge-pair: (1,2;3,4)|(1,2.5;3,4.5)</value></values>
  </item>
"""

DRC_TAIL = """ </items>
</report-database>
"""


def drc_text(counts, top="pisvga_trim"):
    return DRC_HEAD.format(top=top) + "".join(DRC_ITEM.format(count=count) for count in counts) + DRC_TAIL


class Files(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.addCleanup(self.folder.cleanup)

    def write(self, name, text):
        path = os.path.join(self.folder.name, name)
        with open(path, "w") as handle:
            handle.write(text)
        return path


# SLACK

class WorstSlack(unittest.TestCase):
    def test_known_report(self):
        self.assertAlmostEqual(flow_bench.worst_slack(SLACK_LOG.format(setup="39.5737", hold="0.1171")), 0.1171)

    def test_setup_worse_than_hold(self):
        self.assertAlmostEqual(flow_bench.worst_slack(SLACK_LOG.format(setup="-0.0420", hold="0.3000")), -0.042)

    def test_hold_worse_than_setup(self):
        self.assertAlmostEqual(flow_bench.worst_slack(SLACK_LOG.format(setup="0.3000", hold="-0.0420")), -0.042)

    def test_missing_line_fails(self):
        with self.assertRaises(FlowError):
            flow_bench.worst_slack("worst slack max 39.5737\n")

    def test_empty_log_fails(self):
        with self.assertRaises(FlowError):
            flow_bench.worst_slack("")

    def test_garbled_value_fails(self):
        with self.assertRaises(FlowError):
            flow_bench.worst_slack(SLACK_LOG.format(setup="39.57.37", hold="0.1171"))

    def test_untimed_design_fails(self):
        with self.assertRaises(FlowError):
            flow_bench.worst_slack(SLACK_LOG.format(setup="INF", hold="INF"))

    def test_repeated_line_fails(self):
        with self.assertRaises(FlowError):
            flow_bench.worst_slack(SLACK_LOG.format(setup="1.0", hold="0.5") + "worst slack min -0.5\n")


# COUNTS

class Counts(Files):
    KEYS = ("detailedroute__route__drc_errors", "detailedroute__antenna__violating__nets")

    def metrics(self, table):
        return self.write("5_2_route.json", json.dumps(table))

    def test_known_counts_add_up(self):
        path = self.metrics({self.KEYS[0]: 2, self.KEYS[1]: 3, "detailedroute__route__wirelength": 5120})
        self.assertEqual(flow_bench.read_counts(path, self.KEYS), 5)

    def test_clean_route(self):
        path = self.metrics({self.KEYS[0]: 0, self.KEYS[1]: 0})
        self.assertEqual(flow_bench.read_counts(path, self.KEYS), 0)

    def test_missing_key_fails(self):
        path = self.metrics({self.KEYS[0]: 0})
        with self.assertRaises(FlowError):
            flow_bench.read_counts(path, self.KEYS)

    def test_missing_file_fails(self):
        with self.assertRaises(FlowError):
            flow_bench.read_counts(os.path.join(self.folder.name, "6_report.json"), self.KEYS)

    def test_garbled_file_fails(self):
        path = self.write("5_2_route.json", '{"detailedroute__route__drc_errors": 0,')
        with self.assertRaises(FlowError):
            flow_bench.read_counts(path, self.KEYS)

    def test_fraction_or_text_fails(self):
        for value in (0.5, "0", None, -1):
            path = self.metrics({self.KEYS[0]: value, self.KEYS[1]: 0})
            with self.assertRaises(FlowError, msg=repr(value)):
                flow_bench.read_counts(path, self.KEYS)


# KLAYOUT DRC

class DrcItems(Files):
    def test_known_markers_with_multiplicity(self):
        path = self.write("drc.lyrdb", drc_text([1, 3]))
        self.assertEqual(flow_bench.drc_items(path, "pisvga_trim"), 4)

    def test_clean_report(self):
        path = self.write("drc.lyrdb", drc_text([]))
        self.assertEqual(flow_bench.drc_items(path, "pisvga_trim"), 0)

    def test_other_cell_fails(self):
        path = self.write("drc.lyrdb", drc_text([], top="sg13g2_fill_1"))
        with self.assertRaises(FlowError):
            flow_bench.drc_items(path, "pisvga_trim")

    def test_missing_file_fails(self):
        with self.assertRaises(FlowError):
            flow_bench.drc_items(os.path.join(self.folder.name, "drc.lyrdb"), "pisvga_trim")

    def test_truncated_file_fails(self):
        path = self.write("drc.lyrdb", drc_text([1])[:-30])
        with self.assertRaises(FlowError):
            flow_bench.drc_items(path, "pisvga_trim")

    def test_report_without_items_fails(self):
        path = self.write("drc.lyrdb", "<report-database><top-cell>pisvga_trim</top-cell></report-database>")
        with self.assertRaises(FlowError):
            flow_bench.drc_items(path, "pisvga_trim")

    def test_garbled_multiplicity_fails(self):
        path = self.write("drc.lyrdb", drc_text(["two"]))
        with self.assertRaises(FlowError):
            flow_bench.drc_items(path, "pisvga_trim")


# RUNS

class RunLogged(Files):
    def test_stopped_tool_fails(self):
        command = [sys.executable, "-c", "print('GRT-0116 congestion'); raise SystemExit(2)"]
        with self.assertRaises(FlowError) as caught:
            flow_bench.run_logged(command, self.folder.name, "tool.log", dict(os.environ))
        self.assertIn("exit 2", str(caught.exception))

    def test_finished_tool_gives_its_log(self):
        command = [sys.executable, "-c", "print('worst slack max 1.0')"]
        text = flow_bench.run_logged(command, self.folder.name, "tool.log", dict(os.environ))
        self.assertIn("worst slack max 1.0", text)


if __name__ == "__main__":
    unittest.main()
