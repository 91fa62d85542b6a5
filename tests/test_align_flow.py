# Tests of the flow figures
import json
import os
import subprocess
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "scripts"))

import align_flow  # noqa: E402

REPORT = """OpenROAD 26Q2
slack slow setup {slow_setup}
slack slow hold {slow_hold}
slack fast setup {fast_setup}
slack fast hold {fast_hold}
"""


@pytest.mark.parametrize("slow_setup, fast_setup", [(194.2, 12.5), (12.5, 194.2)])
def test_worst_setup_is_picked_in_either_order(slow_setup, fast_setup):
    text = REPORT.format(slow_setup=slow_setup, slow_hold=1.7, fast_setup=fast_setup, fast_hold=0.23)
    setup, hold = align_flow.parse_slacks(text)
    assert setup == 12.5
    assert hold == 0.23


@pytest.mark.parametrize("slow_hold, fast_hold", [(-0.4, 0.2), (0.2, -0.4)])
def test_negative_hold_is_kept_with_its_sign(slow_hold, fast_hold):
    text = REPORT.format(slow_setup=3.0, slow_hold=slow_hold, fast_setup=4.0, fast_hold=fast_hold)
    assert align_flow.parse_slacks(text) == (3.0, -0.4)


def test_missing_or_garbled_slack_fails():
    with pytest.raises(align_flow.FlowError):
        align_flow.parse_slacks("slack slow setup 1.0\nslack slow hold 0.5\n")
    with pytest.raises(align_flow.FlowError):
        align_flow.parse_slacks(REPORT.format(slow_setup="n/a", slow_hold=1, fast_setup=1, fast_hold=1))
    with pytest.raises(align_flow.FlowError):
        align_flow.parse_slacks("")


def test_route_violations_known_and_missing(tmp_path):
    metrics = tmp_path / "route.json"
    metrics.write_text(json.dumps({"detailedroute__route__drc_errors__iter:0": 6, "detailedroute__route__drc_errors": 2}))
    assert align_flow.route_violations(metrics) == 2
    empty = tmp_path / "empty.json"
    empty.write_text("{}")
    with pytest.raises(align_flow.FlowError):
        align_flow.route_violations(empty)
    garbled = tmp_path / "garbled.json"
    garbled.write_text("{not json")
    with pytest.raises(align_flow.FlowError):
        align_flow.route_violations(garbled)
    with pytest.raises(align_flow.FlowError):
        align_flow.route_violations(tmp_path / "absent.json")


@pytest.mark.parametrize("name", ["FLOW_HOME", "PDK_ROOT"])
def test_unset_or_wrong_path_fails_with_its_name(monkeypatch, tmp_path, name):
    monkeypatch.delenv(name, raising=False)
    with pytest.raises(align_flow.FlowError, match=name):
        align_flow.setting(name)
    monkeypatch.setenv(name, str(tmp_path / "nokit"))
    with pytest.raises(align_flow.FlowError, match=name):
        align_flow.setting(name)
    monkeypatch.setenv(name, str(tmp_path))
    assert align_flow.setting(name) == str(tmp_path)


def test_flow_script_stops_on_unset_flow_home(tmp_path):
    environment = {key: value for key, value in os.environ.items() if key != "FLOW_HOME"}
    result = subprocess.run([sys.executable, align_flow.__file__, "--build", str(tmp_path / "flow")],
                            capture_output=True, text=True, env=environment)
    assert result.returncode != 0
    assert "FLOW_HOME is not set" in result.stderr
