import importlib.util
from pathlib import Path

import pytest

SPEC = importlib.util.spec_from_file_location("flow_bench", Path(__file__).parents[1] / "benches" / "flow.py")
flow = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(flow)

GOOD = """\
checks design_is_routed = 1
checks route_drc = 0
checks drc = 0
checks antenna = 0
checks unrouted = 0
checks cells = 198
checks core_area_um2 = 4754.6
checks cmp_registers = 1
checks rst_n_unsynchronised_registers = 0
timing slow setup_slack_ns = 0.8543
timing slow hold_slack_ns = 0.6400
timing slow derate_late_pct = 5.00
timing slow derate_early_pct = 5.00
timing fast setup_slack_ns = 4.3529
timing fast hold_slack_ns = 0.1621
timing fast derate_late_pct = 5.00
timing fast derate_early_pct = 4.99
"""


def test_good_report():
    results = flow.summarise(flow.parse(GOOD))
    assert results["violations"] == 0
    assert results["hold_slack_fast_ns"] == pytest.approx(0.1621)
    assert results["derate_pct"] == pytest.approx(4.99)
    assert results["cmp_registers"] == 1
    assert results["rst_n_unsynchronised_registers"] == 0


def test_drc_counts_as_violations():
    results = flow.summarise(flow.parse(GOOD.replace("checks drc = 0", "checks drc = 3")))
    assert results["violations"] == 3


@pytest.mark.parametrize("broken", [
    GOOD.replace("timing fast hold_slack_ns = 0.1621\n", ""),
    GOOD.replace("0.1621", "nan"),
    GOOD.replace("checks design_is_routed = 1", "checks design_is_routed = 0"),
    GOOD.replace("checks cmp_registers = 1\n", ""),
    GOOD.replace("checks rst_n_unsynchronised_registers = 0\n", ""),
])
def test_bad_report_fails(broken):
    with pytest.raises(flow.BenchError):
        flow.summarise(flow.parse(broken))
