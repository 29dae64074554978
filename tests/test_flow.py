import json
import shutil
from pathlib import Path

import pytest

from ishex import flow

CASE = Path(__file__).parent / "cases" / "flow"


def cells():
    return flow.read_liberty((CASE / "cells.lib").read_text())


def failing_ports(text):
    return flow.ports_not_from_flops(flow.flop_sources(flow.read_netlist(text), cells()))


def corner_report(slow, fast, order=("slow", "fast")):
    values = {"slow": slow, "fast": fast}
    lines = []
    for corner in order:
        for check, slack in zip(("setup", "hold"), values[corner]):
            lines += [f"corner {corner} {check}", "Group    Slack", "--------------",
                      f"clk    {slack:.4f}", "path delay    50.0000", ""]
    return "\n".join(lines)


# liberty

def test_liberty_cells():
    library = cells()
    assert library["sky130_fd_sc_hd__dfrtp_1"].sequential
    assert library["sky130_fd_sc_hd__dfrtp_1"].outputs == ["Q"]
    assert library["sky130_fd_sc_hd__clkdlybuf4s15_1"].follows() == "A"
    assert library["sky130_fd_sc_hd__inv_1"].follows() == "A"
    assert library["sky130_fd_sc_hd__and2_1"].follows() is None
    assert library["sky130_fd_sc_hd__conb_1"].follows() is None
    assert library["sky130_fd_sc_hd__diode_2"].outputs == []


def test_liberty_garbled():
    with pytest.raises(ValueError):
        flow.read_liberty('library ("x") {\n cell ("a") {\n pin ("A") {\n')
    with pytest.raises(ValueError):
        flow.read_liberty("")


# control port drivers

def test_synthesised_ports_from_flops():
    netlist = flow.read_netlist((CASE / "synthesised.v").read_text())
    assert netlist.ports["state[1]"] == "output"
    sources = flow.flop_sources(netlist, cells())
    assert sources["state[1]"].flop == "state[1]$_DFFE_PN0N_"
    assert sources["el"].chain == ["el$_DFF_PN0_/Q (sky130_fd_sc_hd__dfrtp_1)"]
    assert flow.ports_not_from_flops(sources) == []


def test_routed_port_buffers_accepted():
    sources = flow.flop_sources(flow.read_netlist((CASE / "routed.v").read_text()), cells())
    assert sources["fs"] == (["output5/X (sky130_fd_sc_hd__clkdlybuf4s15_1)",
                              "fs$_DFF_PN1_/Q (sky130_fd_sc_hd__dfrtp_1)"], "fs$_DFF_PN1_")
    assert flow.ports_not_from_flops(sources) == []


def test_decoded_port_counted():
    text = (CASE / "routed.v").read_text().replace(
        "sky130_fd_sc_hd__clkdlybuf4s15_1 output5 (.A(net4),",
        "sky130_fd_sc_hd__and2_1 output5 (.A(net4), .B(net3),")
    assert failing_ports(text) == ["fs"]


def test_shared_flop_counted():
    text = (CASE / "routed.v").read_text().replace(
        "sky130_fd_sc_hd__clkdlybuf4s15_1 output6 (.A(net5),\n    .X(sh));",
        "sky130_fd_sc_hd__inv_1 output6 (.A(net3),\n    .Y(sh));")
    assert failing_ports(text) == ["el", "sh"]


def test_tied_and_undriven_ports_counted():
    text = (CASE / "routed.v").read_text()
    tied = text.replace("sky130_fd_sc_hd__clkdlybuf4s15_1 output9 (.A(net8),\n    .X(tp));",
                        "sky130_fd_sc_hd__conb_1 tie (.LO(tp));")
    assert failing_ports(tied) == ["tp"]
    undriven = text.replace("sky130_fd_sc_hd__clkdlybuf4s15_1 output9 (.A(net8),\n    .X(tp));", "")
    assert failing_ports(undriven) == ["tp"]


def test_netlist_faults_fail():
    text = (CASE / "routed.v").read_text()
    with pytest.raises(ValueError):
        flow.flop_sources(flow.read_netlist(text.replace("and2_1", "and9_1")), cells())
    with pytest.raises(ValueError):
        flow.flop_sources(flow.read_netlist(text.replace(".X(_000_)", ".X(net3)")), cells())
    with pytest.raises(ValueError):
        flow.read_netlist(text.replace("endmodule", ""))
    with pytest.raises(ValueError):
        flow.read_netlist("")


# reports

def test_route_violations():
    assert flow.route_violations((CASE / "5_2_route.json").read_text()) == 0
    unclean = {"detailedroute__route__drc_errors__iter:0": 9, "detailedroute__route__drc_errors": 4}
    assert flow.route_violations(json.dumps(unclean)) == 4
    for garbled in ("{}", '{"detailedroute__route__drc_errors": true}',
                    '{"detailedroute__route__drc_errors": "4"}', "[4]", "{\"detailed"):
        with pytest.raises(ValueError):
            flow.route_violations(garbled)


def test_corner_slacks_known():
    slacks = flow.corner_slacks((CASE / "6_corner_slack.rpt").read_text())
    assert slacks[("slow", "setup")] == pytest.approx(9994.5557, abs=1e-6)
    assert slacks[("slow", "hold")] == pytest.approx(0.1383, abs=1e-6)
    assert slacks[("fast", "hold")] == pytest.approx(0.0899, abs=1e-6)
    assert flow.worst_slack(slacks, "setup") == pytest.approx(9994.5557, abs=1e-6)
    assert flow.worst_slack(slacks, "hold") == pytest.approx(0.0899, abs=1e-6)


def test_worst_corner_either_order():
    for order in (("slow", "fast"), ("fast", "slow")):
        for slow, fast in (((0.8, 0.3), (1.2, -0.05)), ((1.2, -0.05), (0.8, 0.3))):
            slacks = flow.corner_slacks(corner_report(slow, fast, order))
            assert flow.worst_slack(slacks, "setup") == pytest.approx(0.8)
            assert flow.worst_slack(slacks, "hold") == pytest.approx(-0.05)


def test_corner_report_missing_or_garbled():
    text = (CASE / "6_corner_slack.rpt").read_text()
    with pytest.raises(ValueError):
        flow.corner_slacks(text.split("corner fast setup")[0])
    with pytest.raises(ValueError):
        flow.corner_slacks(text.replace("0.0899", "nan").replace("0.2111", "n/a"))
    with pytest.raises(ValueError):
        flow.corner_slacks(text + "\ncorner slow setup\nclk 1.0\n")
    with pytest.raises(ValueError):
        flow.corner_slacks("")


def test_flow_worst_slack():
    text = (CASE / "6_report.json").read_text()
    assert flow.flow_worst_slack(text, "setup") == pytest.approx(9994.56)
    assert flow.flow_worst_slack(text, "hold") == pytest.approx(0.0899369)
    with pytest.raises(ValueError):
        flow.flow_worst_slack("{}", "hold")


# whole run

def run_tree(root):
    for folder, names in (("logs", ["5_2_route.json", "6_report.json"]),
                          ("reports", ["6_corner_slack.rpt"])):
        target = root / folder / "sky130hd" / "ishex_seq" / "base"
        target.mkdir(parents=True)
        for name in names:
            shutil.copy(CASE / name, target)
    results = root / "results" / "sky130hd" / "ishex_seq" / "base"
    results.mkdir(parents=True)
    shutil.copy(CASE / "synthesised.v", results / "1_2_yosys.v")
    shutil.copy(CASE / "routed.v", results / "6_final.v")
    return results


def test_main_prints_figures(tmp_path, capsys):
    run_tree(tmp_path)
    assert flow.main([str(tmp_path), str(CASE / "cells.lib")]) == 0
    printed = capsys.readouterr().out.splitlines()
    assert "route_violations = 0" in printed
    assert "setup_slack_ns = 9994.5557" in printed
    assert "hold_slack_ns = 0.0899" in printed
    assert "ports_not_from_flops = 0" in printed
    assert "final_ports_not_from_flops = 0" in printed


def test_main_fails_without_figures(tmp_path, capsys):
    results = run_tree(tmp_path)
    (results / "6_final.v").unlink()
    assert flow.main([str(tmp_path), str(CASE / "cells.lib")]) == 1
    assert " = " not in capsys.readouterr().out

    report = tmp_path / "logs" / "sky130hd" / "ishex_seq" / "base" / "6_report.json"
    shutil.copy(CASE / "routed.v", results / "6_final.v")
    report.write_text(report.read_text().replace("0.0899369", "0.1799"))
    assert flow.main([str(tmp_path), str(CASE / "cells.lib")]) == 1
