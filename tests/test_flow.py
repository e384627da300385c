"""Flow report parsing tests"""
import importlib.util
from pathlib import Path

import pytest

SCRIPT = Path(__file__).resolve().parent.parent / "flow" / "run.py"
SPEC = importlib.util.spec_from_file_location("flow_run", SCRIPT)
run = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(run)

# Detailed routing log of a run: four passes, then the antenna check
ROUTE_LOG = """\
[INFO DRT-0195] Start 0th optimization iteration.
    Completing 100% with 16 violations.
[INFO DRT-0199]   Number of violations = 16.
[INFO DRT-0195] Start 1st optimization iteration.
[INFO DRT-0199]   Number of violations = 8.
[INFO DRT-0195] Start 2nd optimization iteration.
[INFO DRT-0199]   Number of violations = 14.
[INFO DRT-0195] Start 3rd guides tiles iteration.
[INFO DRT-0199]   Number of violations = {last}.
Total wire length = 1516 um.
[INFO ANT-0002] Found 5 net violations.
[INFO ANT-0001] Found 7 pin violations.
[INFO ANT-0002] Found {antenna} net violations.
[INFO ANT-0001] Found 0 pin violations.
"""

ITEM = """\
  <item>
   <tags/>
   <category>'m1.2'</category>
   <cell>tuner</cell>
   <visited>false</visited>
   <multiplicity>1</multiplicity>
   <values>
    <value>edge-pair: (1.2,3.4;1.2,3.9)|(1.3,3.4;1.3,3.9)</value>
   </values>
  </item>
"""

LYRDB = """\
<?xml version="1.0" encoding="utf-8"?>
<report-database>
 <description>SKY130 DRC runset</description>
 <top-cell>tuner</top-cell>
 <categories>
  <category>
   <name>m1.2</name>
   <description>m1.2 : min. m1 spacing : 0.14um</description>
  </category>
 </categories>
 <items>
{items} </items>
</report-database>
"""

SLACKS = """\
slow setup 9.5400
slow hold 0.9118
fast setup 9.8419
fast hold 0.3277
"""


def test_route_takes_last_pass():
    assert run.route_violations(ROUTE_LOG.format(last=0, antenna=0)) == 0
    assert run.route_violations(ROUTE_LOG.format(last=3, antenna=0)) == 3


def test_antenna_takes_last_check():
    assert run.antenna_violations(ROUTE_LOG.format(last=0, antenna=2)) == 2


def test_route_log_without_count_fails():
    with pytest.raises(run.FlowError):
        run.route_violations("[INFO DRT-0195] Start 0th optimization iteration.\n")
    with pytest.raises(run.FlowError):
        run.antenna_violations("Total wire length = 1516 um.\n")


def test_drc_counts_markers():
    assert run.drc_violations(LYRDB.format(items="")) == 0
    assert run.drc_violations(LYRDB.format(items=ITEM * 2)) == 2


def test_garbled_drc_report_fails():
    with pytest.raises(run.FlowError):
        run.drc_violations(LYRDB.format(items=ITEM)[:-40])
    with pytest.raises(run.FlowError):
        run.drc_violations("<report-database><cells/></report-database>")


def test_worst_slack_known():
    assert run.worst_slacks(SLACKS) == (9.54, 0.3277)


def test_worst_corner_both_orders():
    swapped = "slow setup 9.8419\nslow hold 0.3277\nfast setup 9.5400\nfast hold 0.9118\n"
    assert run.worst_slacks(swapped) == (9.54, 0.3277)
    reordered = "\n".join(reversed(SLACKS.splitlines()))
    assert run.worst_slacks(reordered) == (9.54, 0.3277)


def test_negative_slack_kept():
    report = SLACKS.replace("fast hold 0.3277", "fast hold -1.2500")
    assert run.worst_slacks(report) == (9.54, -1.25)


@pytest.mark.parametrize("report", [
    SLACKS.replace("fast hold 0.3277\n", ""),
    SLACKS.replace("0.3277", "0.32.77"),
    SLACKS.replace("0.3277", "nan"),
    SLACKS + "worst slack max 9.54\n",
    SLACKS + "fast hold 0.5000\n",
    "",
])
def test_garbled_slack_report_fails(report):
    with pytest.raises(run.FlowError):
        run.worst_slacks(report)


def test_missing_reports_fail(tmp_path):
    with pytest.raises(run.FlowError):
        run.figures(tmp_path)


def test_figures_from_a_run_folder(tmp_path):
    logs = tmp_path / "logs/sky130hd/tuner/base"
    reports = tmp_path / "reports/sky130hd/tuner/base"
    logs.mkdir(parents=True)
    reports.mkdir(parents=True)
    (logs / "5_2_route.log").write_text(ROUTE_LOG.format(last=1, antenna=2))
    (reports / "6_drc.lyrdb").write_text(LYRDB.format(items=ITEM * 3))
    (reports / "6_corner_slack.rpt").write_text(SLACKS)
    assert run.figures(tmp_path) == (1, 2, 3, 9.54, 0.3277)
    (reports / "6_corner_slack.rpt").unlink()
    with pytest.raises(run.FlowError):
        run.figures(tmp_path)
