#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# run_flow.py                   trim search through the stock OpenROAD flow
# ----------------------------------------------------------------------------

import json
import os
import re
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FLOW = ROOT / "flow"
DESIGN = "trim_search"
PLATFORM = "sky130hd"

# name, Liberty view, extraction rules
CORNERS = (
    ("slow", "sky130_fd_sc_hd__ss_100C_1v60.lib", "max"),
    ("fast", "sky130_fd_sc_hd__ff_n40C_1v95.lib", "min"),
)


def fail(message):
    print(f"run_flow: {message}", file=sys.stderr)
    sys.exit(1)


def setting(name):
    value = os.environ.get(name, "")
    if not value:
        fail(f"${name} is not set")
    return Path(value).resolve()


def existing(path, what, may_be_empty=False):
    if not path.is_file() or (path.stat().st_size == 0 and not may_be_empty):
        fail(f"the {what} is missing or empty: {path}")
    return path


def short_tmpdir():
    # Yosys's ABC hangs on a long TMPDIR, so the system's default is passed.
    for name in ("TMPDIR", "TEMP", "TMP"):
        os.environ.pop(name, None)
    tempfile.tempdir = None
    return tempfile.gettempdir()


def log_tail(path, lines=30):
    try:
        return "\n".join(path.read_text(errors="replace").splitlines()[-lines:])
    except OSError as error:
        return f"(log unreadable: {error})"


# ---------------------------------------------------------------- stock flow

def run_flow(flow_home, work):
    # Start from an empty folder so that make rebuilds every stage.
    if work.exists():
        shutil.rmtree(work)
    work.mkdir(parents=True)

    command = ["make", f"--file={flow_home / 'Makefile'}",
               f"DESIGN_CONFIG={FLOW / 'config.mk'}", f"WORK_HOME={work}", "NUM_CORES=2"]
    log = work / "flow.log"
    with open(log, "w") as output:
        done = subprocess.run(command, cwd=work, stdout=output, stderr=subprocess.STDOUT,
                              env=os.environ | {"TMPDIR": short_tmpdir()})
    if done.returncode != 0:
        fail(f"the flow exited with {done.returncode}; see {log}:\n{log_tail(log)}")


# ---------------------------------------------------------------- route violations

def drc_markers(report):
    # Each marker opens with its violation type, and its details are indented.
    count = 0
    for line in existing(report, "route DRC report", may_be_empty=True).read_text().splitlines():
        if line.startswith("violation type:"):
            count += 1
        elif line.strip() and (count == 0 or not line[0].isspace()):
            fail(f"unparsed line in {report}: {line!r}")
    return count


def route_metric(metrics_file, key):
    try:
        metrics = json.loads(existing(metrics_file, "route metrics").read_text())
    except (OSError, ValueError) as error:
        fail(f"can't read {metrics_file}: {error}")
    if not isinstance(metrics.get(key), int):
        fail(f"{metrics_file} has no count {key}")
    return metrics[key]


# ---------------------------------------------------------------- timing at one corner

def measure_corner(name, liberty, rules, final_odb, signoff_dir, pdk_root):
    library = existing(pdk_root / "sky130A/libs.ref/sky130_fd_sc_hd/lib" / liberty, f"{name} Liberty view")
    rc_rules = existing(pdk_root / f"sky130A/libs.tech/openlane/rules.openrcx.sky130A.{rules}.calibre",
                        f"{rules} extraction rules")
    files = {
        "REPORT": signoff_dir / f"flow_timing_{name}.rpt",
        "APPLIED_SDC": signoff_dir / f"flow_applied_{name}.sdc",
        "SPEF": signoff_dir / "flow" / f"final_{name}.spef",
    }
    for path in files.values():
        path.unlink(missing_ok=True)
    variables = {key: str(path) for key, path in files.items()} | {
        "FINAL_ODB": str(final_odb), "CORNER_LIB": str(library), "RC_RULES": str(rc_rules),
        "SEARCH_SDC": str(FLOW / "trim_search.sdc")}

    log = signoff_dir / "flow" / f"timing_{name}.log"
    command = ["openroad", "-no_init", "-no_splash", "-threads", "2", "-exit", str(FLOW / "timing.tcl")]
    with open(log, "w") as output:
        done = subprocess.run(command, cwd=log.parent, stdout=output, stderr=subprocess.STDOUT,
                              env=os.environ | variables)
    text = log.read_text(errors="replace")
    if done.returncode != 0 or re.search(r"^(Error|\[ERROR)", text, re.M):
        fail(f"timing at the {name} corner failed; see {log}:\n{log_tail(log)}")

    found = {}
    for key, value in re.findall(r"^MEASURE (\w+) (\S+)$", text, re.M):
        try:
            found[key] = float(value)
        except ValueError:
            fail(f"unparsed figure {key} {value!r} at the {name} corner in {log}")
    wanted = ("setup", "hold", "recovery", "removal", "gate_setup", "gate_hold", "antenna_nets")
    if missing := [key for key in wanted if key not in found]:
        fail(f"{log} lacks {', '.join(missing)} at the {name} corner")
    existing(files["REPORT"], f"{name} timing report")
    found["derate_pct"] = applied_derate(existing(files["APPLIED_SDC"], f"{name} applied SDC"))
    return found, files["REPORT"]


def applied_derate(sdc):
    # Without a type, set_timing_derate covers cell and net delays alike.
    factors = {}
    for line in sdc.read_text().replace("\\\n", " ").splitlines():
        if not line.startswith("set_timing_derate"):
            continue
        words = line.split()
        value = float(words[-1])
        kinds = [word[1:] for word in words if word in ("-cell_delay", "-net_delay", "-cell_check")]
        for kind in kinds or ["cell_delay", "net_delay"]:
            for edge in ("early", "late"):
                if f"-{edge}" in words:
                    factors[(kind, edge)] = value
    derates = []
    for kind in ("cell_delay", "net_delay"):
        if (kind, "early") not in factors or (kind, "late") not in factors:
            fail(f"{sdc} applies no early and late derate on {kind.replace('_', ' ')}s")
        derates += [1.0 - factors[(kind, "early")], factors[(kind, "late")] - 1.0]
    return 100.0 * min(derates)


# ---------------------------------------------------------------- main

def main():
    signoff_dir = setting("SIGNOFF_DIR")
    flow_home = setting("FLOW_HOME")
    pdk_root = setting("PDK_ROOT")
    for tool in ("make", "yosys", "openroad", "klayout"):
        if shutil.which(tool) is None:
            fail(f"{tool} is not on the PATH")

    # Only the build folder of the project may hold the run.
    work = signoff_dir / "flow"
    if flow_home in work.parents or ROOT in work.parents and ROOT / "build" not in work.parents:
        fail(f"the work folder {work} would lie among the sources of {flow_home} or {ROOT}")

    run_flow(flow_home, work)

    results = work / "results" / PLATFORM / DESIGN / "base"
    final_odb = existing(results / "6_final.odb", "final database")
    reports = work / "reports" / PLATFORM / DESIGN / "base"
    markers = drc_markers(reports / "5_route_drc.rpt")
    counted = route_metric(work / "logs" / PLATFORM / DESIGN / "base" / "5_2_route.json",
                           "detailedroute__route__drc_errors")
    if markers != counted:
        fail(f"the route DRC report holds {markers} markers, the route metrics {counted}")

    corners = {}
    report_files = []
    for name, liberty, rules in CORNERS:
        corners[name], report = measure_corner(name, liberty, rules, final_odb, signoff_dir, pdk_root)
        report_files.append((name, report))

    antenna_nets = max(int(figures["antenna_nets"]) for figures in corners.values())
    setup = min(min(figures[key] for key in ("setup", "recovery", "gate_setup")) for figures in corners.values())
    hold = min(min(figures[key] for key in ("hold", "removal", "gate_hold")) for figures in corners.values())
    derate = min(figures["derate_pct"] for figures in corners.values())

    print(f"route_violations = {markers + antenna_nets}")
    print(f"setup_slack_ns = {setup:.3f}")
    print(f"hold_slack_ns = {hold:.3f}")
    print(f"derate_pct = {derate:.2f}")
    for name, report in report_files:
        print(f"timing report, {name} corner: {report}")


if __name__ == "__main__":
    try:
        main()
    except (OSError, ValueError) as error:
        fail(str(error))
