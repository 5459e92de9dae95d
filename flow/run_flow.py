#!/usr/bin/env python3
# SAR logic through the stock flow

import json
import os
import re
import signal
import subprocess
import sys
import threading
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FLOW = ROOT / "flow"
WORK = ROOT / "build" / "flow"
RESULTS = WORK / "results" / "ihp-sg13g2" / "sar" / "base"
LOGS = WORK / "logs" / "ihp-sg13g2" / "sar" / "base"
SUPPLY_V = 1.2

FLOW_MINUTES = 20
STEP_MINUTES = 5


class FlowError(Exception):
    pass


def progress(text):
    print(f"flow: {text}", flush=True)


def environment():
    env = dict(os.environ)
    for name in ("FLOW_HOME", "PDK_ROOT"):
        if not env.get(name) or not Path(env[name]).is_dir():
            raise FlowError(f"{name} is not set to a folder")
    env["TMPDIR"] = "/tmp"
    env["NUM_CORES"] = "2"
    return env


# Run a command into its log, echoing the lines that show progress
def run(command, log, env, minutes, echo=None):
    with open(log, "w") as out:
        process = subprocess.Popen(command, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                                   env=env, text=True, start_new_session=True)
        expired = threading.Event()

        # Stop the whole command at the time-out, by its own process group
        def stop():
            expired.set()
            try:
                os.killpg(process.pid, signal.SIGKILL)
            except ProcessLookupError:
                pass

        timer = threading.Timer(minutes * 60, stop)
        timer.start()
        try:
            for line in process.stdout:
                out.write(line)
                if echo and echo.search(line):
                    progress(line.strip())
            process.wait()
        finally:
            timer.cancel()
    if expired.is_set():
        raise FlowError(f"{command[0]} timed out after {minutes} minutes, see {log}")
    if process.returncode != 0:
        raise FlowError(f"{command[0]} exited with {process.returncode}, see {log}")
    return Path(log).read_text()


def require(path):
    if not path.is_file() or path.stat().st_size == 0:
        raise FlowError(f"missing {path}")
    return path


# Read one figure that a report printed
def figure(text, name):
    found = re.findall(rf"^{re.escape(name)} = (\S+)$", text, re.MULTILINE)
    if len(found) != 1:
        raise FlowError(f"{name} not found once in the report")
    return float(found[0])


def metric(metrics, name):
    if name not in metrics:
        raise FlowError(f"flow metric {name} missing")
    return metrics[name]


def main():
    env = environment()
    WORK.mkdir(parents=True, exist_ok=True)
    make = ["make", "-C", env["FLOW_HOME"], f"DESIGN_CONFIG={FLOW / 'config.mk'}",
            f"WORK_HOME={WORK}"]
    libraries = Path(env["PDK_ROOT"]) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell"

    # Run the flow from a clean start
    progress("removing the previous run of sar")
    run(make + ["clean_all"], WORK / "clean.log", env, STEP_MINUTES)
    progress("running synthesis to final report")
    run(make + ["finish"], WORK / "flow.log", env, FLOW_MINUTES,
        echo=re.compile(r"^Running \S+, stage \S+"))
    odb = require(RESULTS / "6_final.odb")
    spef = require(RESULTS / "6_final.spef")
    netlist = require(RESULTS / "6_final.v")

    # Record conversions on the routed netlist
    progress("simulating 20 conversions on the routed netlist")
    cells = libraries / "verilog"
    simulation = WORK / "stimulus.vvp"
    vcd = WORK / "sar.vcd"
    run(["iverilog", "-g2012", "-o", str(simulation), str(FLOW / "sar_stimulus.sv"),
         str(netlist), str(cells / "sg13g2_stdcell.v"), str(cells / "sg13g2_udp.v")],
        WORK / "compile.log", env, STEP_MINUTES)
    text = run(["vvp", "-n", str(simulation), f"+vcd={vcd}"], WORK / "simulate.log", env,
               STEP_MINUTES)
    if "stimulus passed" not in text:
        raise FlowError(f"routed netlist failed its conversions, see {WORK / 'simulate.log'}")
    require(vcd)

    # Time the routed design at each corner, one corner a session
    figures = {}
    corners = {
        "slow": ("timing", "sg13g2_stdcell_slow_1p08V_125C.lib"),
        "fast": ("timing", "sg13g2_stdcell_fast_1p32V_m40C.lib"),
        "typical": ("power", "sg13g2_stdcell_typ_1p20V_25C.lib"),
    }
    for corner, (report, liberty) in corners.items():
        progress(f"reporting {report} at the {corner} corner")
        session = dict(env, FLOW_LIBERTY=str(require(libraries / "lib" / liberty)),
                       FLOW_ODB=str(odb), FLOW_SPEF=str(spef),
                       FLOW_SDC=str(FLOW / "constraint.sdc"), FLOW_CORNER=corner,
                       FLOW_REPORT=report, FLOW_VCD=str(vcd),
                       FLOW_VCD_SCOPE="sar_stimulus/dut")
        text = run(["openroad", "-no_init", "-no_splash", "-exit", str(FLOW / "report.tcl")],
                   WORK / f"report_{corner}.log", session, STEP_MINUTES)
        if report == "timing":
            for name in ("setup_slack", "hold_slack", "strobe_gate_setup", "strobe_gate_hold"):
                figures[f"{name}_{corner}_ns"] = figure(text, f"{name}_{corner}_ns")
        else:
            unannotated = re.findall(r"^unannotated\s+(\d+)$", text, re.MULTILINE)
            if unannotated != ["0"]:
                raise FlowError("the simulation left pins without activity")
            figures["logic_current_ua"] = figure(text, f"power_{corner}_w") / SUPPLY_V * 1e6

    # Count the violations of routing and of the final report
    progress("counting violations")
    route = json.loads(require(LOGS / "5_2_route.json").read_text())
    final = json.loads(require(LOGS / "6_report.json").read_text())
    counts = {
        "route_drc": metric(route, "detailedroute__route__drc_errors"),
        "antenna_nets": metric(route, "detailedroute__antenna__violating__nets"),
        "max_slew": metric(final, "finish__timing__drv__max_slew"),
        "max_cap": metric(final, "finish__timing__drv__max_cap"),
        "max_fanout": metric(final, "finish__timing__drv__max_fanout"),
        "setup_count": metric(final, "finish__timing__drv__setup_violation_count"),
        "hold_count": metric(final, "finish__timing__drv__hold_violation_count"),
        "flow_errors": metric(final, "finish__flow__errors__count"),
    }

    # Print the figures
    for corner in ("slow", "fast"):
        for name in ("setup_slack", "hold_slack", "strobe_gate_setup", "strobe_gate_hold"):
            key = f"{name}_{corner}_ns"
            print(f"{key} = {figures[key]:.4f}")
    for name, count in counts.items():
        print(f"{name}_violations = {int(count)}")
    print(f"setup_slack_ns = {min(figures['setup_slack_slow_ns'], figures['setup_slack_fast_ns']):.4f}")
    print(f"hold_slack_ns = {min(figures['hold_slack_slow_ns'], figures['hold_slack_fast_ns']):.4f}")
    print(f"violations = {int(sum(counts.values()))}")
    print(f"logic_current_ua = {figures['logic_current_ua']:.2f}")


if __name__ == "__main__":
    try:
        main()
    except (FlowError, OSError, ValueError) as error:
        print(f"flow: FAILED: {error}", file=sys.stderr)
        sys.exit(1)
