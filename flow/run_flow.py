#!/usr/bin/env python3
"""Take the sequencer through the stock ORFS flow and print its slack and violations."""

import argparse
import json
import os
import re
import shutil
import subprocess
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from wursense import cpu

FLOW = ROOT / "flow"
KIT_LIB = Path("sky130A") / "libs.ref" / "sky130_fd_sc_hd" / "lib"
SLOW_LIB = "sky130_fd_sc_hd__ss_n40C_1v60.lib"
FAST_LIB = "sky130_fd_sc_hd__ff_n40C_1v95.lib"
SLACK = re.compile(r"^slack setup (\S+) hold (\S+)$", re.MULTILINE)


class FlowError(Exception):
    pass


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise FlowError(f"{name} is not set")
    return Path(value)


def run(command, log, env=None, cwd=None):
    if shutil.which(command[0]) is None:
        raise FlowError(f"{command[0]} is not installed")
    with open(log, "w") as handle:
        done = subprocess.run([str(word) for word in command], stdout=handle,
                              stderr=subprocess.STDOUT, env=env, cwd=cwd)
    if done.returncode != 0:
        raise FlowError(f"{' '.join(str(word) for word in command[:3])} ... exited with "
                        f"{done.returncode}, see {log}")
    return log.read_text()


def read(path):
    if not path.is_file():
        raise FlowError(f"missing report {path}")
    return path.read_text()


def metric(path, name):
    values = json.loads(read(path))
    if name not in values:
        raise FlowError(f"{path} has no {name}")
    return int(values[name])


def one_thread_drc(platform_deck, work):
    # The platform's deck asks for four threads; the copy runs on one
    text, count = re.subn(r"^threads\(\d+\)", "threads(1)", read(platform_deck), flags=re.MULTILINE)
    if count != 1:
        raise FlowError(f"{platform_deck}: expected one threads() line, found {count}")
    deck = work / "drc_one_thread.lydrc"
    deck.write_text(text)
    return deck


def klayout_violations(database):
    try:
        tree = ElementTree.parse(database)
    except (ElementTree.ParseError, OSError) as error:
        raise FlowError(f"{database}: {error}")
    categories = tree.findall("./categories/category")
    if not categories:
        raise FlowError(f"{database} lists no DRC rules")
    items = tree.find("./items")
    if items is None:
        raise FlowError(f"{database} has no items section")
    return len(items.findall("item")), len(categories)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--work", type=Path, default=None,
                        help="run folder (default: $SIGNOFF_DIR/seqflow, else build/seqflow)")
    args = parser.parse_args()

    try:
        flow_home = environment("FLOW_HOME")
        kit_lib = environment("PDK_ROOT") / KIT_LIB
        if args.work:
            work = args.work.resolve()
        elif os.environ.get("SIGNOFF_DIR"):
            work = Path(os.environ["SIGNOFF_DIR"]).resolve() / "seqflow"
        else:
            work = ROOT / "build" / "seqflow"
        report = run_flow(flow_home, kit_lib, work)
    except FlowError as error:
        print(f"run_flow: {error}", file=sys.stderr)
        return 1

    for name, value in report:
        print(f"{name} = {value}")
    cpu.record()
    return 0


def run_flow(flow_home, kit_lib, work):
    # Fresh folders, so that no old report stands in for a missing one
    for folder in ("logs", "objects", "reports", "results"):
        shutil.rmtree(work / folder, ignore_errors=True)
    work.mkdir(parents=True, exist_ok=True)

    env = dict(os.environ, SEQUENCER_ROOT=str(ROOT), NUM_CORES="2")
    make = ["make", "-C", flow_home, f"DESIGN_CONFIG={FLOW / 'config.mk'}", f"WORK_HOME={work}"]
    drc_deck = one_thread_drc(flow_home / "platforms" / "sky130hd" / "drc" / "sky130hd.lydrc", work)
    run(make + ["finish"], work / "flow.log", env)
    run(make + [f"KLAYOUT_DRC_FILE={drc_deck}", "drc"], work / "drc.log", env)

    results = work / "results" / "sky130hd" / "sequencer" / "base"
    reports = work / "reports" / "sky130hd" / "sequencer" / "base"
    logs = work / "logs" / "sky130hd" / "sequencer" / "base"

    # Slack at both corners, from the routed database and its extracted parasitics
    for name in ("6_final.odb", "6_final.spef"):
        if not (results / name).is_file():
            raise FlowError(f"missing {results / name}")
    sta_env = dict(os.environ, SEQFLOW_RESULTS=str(results), SEQFLOW_SDC=str(FLOW / "sequencer.sdc"),
                   SEQFLOW_SLOW_LIB=str(kit_lib / SLOW_LIB), SEQFLOW_FAST_LIB=str(kit_lib / FAST_LIB))
    text = run(["openroad", "-exit", "-no_init", FLOW / "report_slack.tcl"], work / "sta.log", sta_env)
    found = SLACK.findall(text)
    if len(found) != 1:
        raise FlowError(f"no slack line in {work / 'sta.log'}")
    try:
        setup, hold = (float(value) for value in found[0])
    except ValueError:
        raise FlowError(f"unreadable slack line in {work / 'sta.log'}")
    for corner in re.findall(r"^corner \S+ setup \S+ hold \S+$", text, re.MULTILINE):
        print(corner, file=sys.stderr)

    # Routing, antenna and KLayout DRC violations
    routing = metric(logs / "5_2_route.json", "detailedroute__route__drc_errors")
    listed = read(reports / "5_route_drc.rpt").count("violation type")
    if listed != routing:
        raise FlowError(f"the router counts {routing} violations and its report lists {listed}")
    read(reports / "drt_antennas.log")
    antenna = metric(logs / "5_2_route.json", "detailedroute__antenna__violating__nets")
    drc, rules = klayout_violations(reports / "6_drc.lyrdb")
    print(f"routing {routing}, antenna nets {antenna}, KLayout DRC {drc} on {rules} rules",
          file=sys.stderr)

    return [("setup_slack_ns", f"{setup:.3f}"), ("hold_slack_ns", f"{hold:.3f}"),
            ("violations", routing + antenna + drc)]


if __name__ == "__main__":
    sys.exit(main())
