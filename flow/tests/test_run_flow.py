import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
import run_flow  # noqa: E402
from run_flow import FigureError, read_power, read_slacks, read_violations  # noqa: E402


def sta_log(setup_slow, setup_fast, hold_slow, hold_fast):
    return "\n".join([
        "[INFO ORD-0030] Using 2 thread(s).",
        f"slack setup slow = {setup_slow}",
        f"slack hold slow = {hold_slow}",
        f"slack setup fast = {setup_fast}",
        f"slack hold fast = {hold_fast}",
        "Startpoint: count[6]",
    ])


def route(drc=0, antenna=0):
    return {
        "detailedroute__route__drc_errors__iter:0": 63,
        "detailedroute__route__drc_errors": drc,
        "detailedroute__antenna__violating__nets": antenna,
        "detailedroute__antenna__violating__pins": 7,
    }


def test_known_slacks():
    slacks = read_slacks(sta_log(97.5064, 99.0071, 1.2001, 0.0986))
    assert slacks == {"setup": pytest.approx(97.5064), "hold": pytest.approx(0.0986)}


def test_worst_setup_in_either_corner():
    assert read_slacks(sta_log(2.0, 4.0, 1.0, 1.0))["setup"] == pytest.approx(2.0)
    assert read_slacks(sta_log(4.0, 2.0, 1.0, 1.0))["setup"] == pytest.approx(2.0)


def test_worst_hold_in_either_corner():
    assert read_slacks(sta_log(5.0, 5.0, 0.3, 0.6))["hold"] == pytest.approx(0.3)
    assert read_slacks(sta_log(5.0, 5.0, 0.6, 0.3))["hold"] == pytest.approx(0.3)


def test_negative_slack_keeps_its_sign():
    assert read_slacks(sta_log(5.0, 5.0, 0.2, -0.05))["hold"] == pytest.approx(-0.05)


def test_missing_corner_fails():
    text = sta_log(5.0, 5.0, 0.2, 0.1).replace("slack hold fast = 0.1", "")
    with pytest.raises(FigureError, match="hold fast"):
        read_slacks(text)


def test_empty_log_fails():
    with pytest.raises(FigureError):
        read_slacks("")


def test_garbled_slack_fails():
    with pytest.raises(FigureError):
        read_slacks(sta_log(5.0, "nan-ish", 0.2, 0.1))


def test_unconstrained_slack_fails():
    with pytest.raises(FigureError):
        read_slacks(sta_log(1e30, 5.0, 0.2, 0.1))


def test_repeated_slack_fails():
    with pytest.raises(FigureError):
        read_slacks(sta_log(5.0, 5.0, 0.2, 0.1) + "\nslack setup slow = 9.0")


def test_unknown_corner_fails():
    with pytest.raises(FigureError):
        read_slacks(sta_log(5.0, 5.0, 0.2, 0.1) + "\nslack setup typical = 9.0")


def test_violations_add_drc_and_antenna():
    assert read_violations(route()) == 0
    assert read_violations(route(drc=3)) == 3
    assert read_violations(route(antenna=2)) == 2
    assert read_violations(route(drc=3, antenna=2)) == 5


@pytest.mark.parametrize("key", ["detailedroute__route__drc_errors",
                                 "detailedroute__antenna__violating__nets"])
def test_missing_violation_count_fails(key):
    metrics = route()
    del metrics[key]
    with pytest.raises(FigureError, match=key):
        read_violations(metrics)


@pytest.mark.parametrize("value", [-1, "0", 1.5, None])
def test_garbled_violation_count_fails(value):
    with pytest.raises(FigureError):
        read_violations(route(drc=value))


def test_flow_home_required(monkeypatch):
    monkeypatch.delenv("FLOW_HOME", raising=False)
    with pytest.raises(FigureError, match="FLOW_HOME"):
        run_flow.main()


def test_libraries_by_corner():
    text = ("make: Entering directory '/opt/orfs/flow'\n"
            "SLOW_LIB_FILES: /pdk/lib/sky130_fd_sc_hd__ss_n40C_1v60.lib\n"
            "FAST_LIB_FILES: /pdk/lib/sky130_fd_sc_hd__ff_n40C_1v95.lib\n"
            "TYPICAL_LIB_FILES: /pdk/lib/sky130_fd_sc_hd__tt_025C_1v80.lib\n")
    assert run_flow.read_libraries(text) == {
        "slow": "/pdk/lib/sky130_fd_sc_hd__ss_n40C_1v60.lib",
        "fast": "/pdk/lib/sky130_fd_sc_hd__ff_n40C_1v95.lib",
        "typical": "/pdk/lib/sky130_fd_sc_hd__tt_025C_1v80.lib",
    }


def test_missing_library_fails():
    with pytest.raises(FigureError, match="fast"):
        run_flow.read_libraries("SLOW_LIB_FILES: /pdk/lib/slow.lib\nFAST_LIB_FILES:\n"
                                "TYPICAL_LIB_FILES: /pdk/lib/typical.lib\n")


def test_missing_typical_library_fails():
    with pytest.raises(FigureError, match="typical"):
        run_flow.read_libraries("SLOW_LIB_FILES: /a.lib\nFAST_LIB_FILES: /b.lib\n")


def test_two_libraries_in_one_corner_fail():
    with pytest.raises(FigureError):
        run_flow.read_libraries("SLOW_LIB_FILES: /a.lib /b.lib\nFAST_LIB_FILES: /c.lib\n"
                                "TYPICAL_LIB_FILES: /d.lib\n")


def power_log(total="2.77e-05", sequential="1.16e-05"):
    return "\n".join([
        "slack hold fast = 0.092",
        "power report typical",
        "Group                  Internal  Switching    Leakage      Total",
        "                          Power      Power      Power      Power (Watts)",
        "----------------------------------------------------------------",
        f"Sequential             1.10e-05   6.20e-07   3.64e-10   {sequential}  42.0%",
        "Clock                  9.32e-06   3.80e-06   7.70e-11   1.31e-05  47.4%",
        "----------------------------------------------------------------",
        f"Total                  2.17e-05   5.98e-06   8.35e-10   {total} 100.0%",
        "                          78.4%      21.6%       0.0%",
        "power report end",
    ])


def test_known_power():
    assert read_power(power_log()) == pytest.approx(0.0277)


def test_power_is_the_total_column():
    assert read_power(power_log(total="5.00e-05", sequential="9.00e-05")) == pytest.approx(0.05)


def test_missing_power_report_fails():
    with pytest.raises(FigureError, match="no typical power report"):
        read_power("slack setup slow = 97.2\n")


def test_garbled_power_fails():
    with pytest.raises(FigureError):
        read_power(power_log(total="n/a"))


def test_zero_power_fails():
    with pytest.raises(FigureError):
        read_power(power_log(total="0.00e+00"))


def test_power_report_without_total_fails():
    text = "\n".join(line for line in power_log().splitlines() if not line.startswith("Total"))
    with pytest.raises(FigureError, match="Total"):
        read_power(text)
