import json
import re
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

STAGE = Path("sky130hd/sequencer/base")
TIMING_CORNERS = {"slow": "ss_100C_1v60", "fast": "ff_n40C_1v95"}
LEAKAGE_CORNERS = {"fast": "ff_100C_1v95", "slow": "ss_100C_1v60"}
FIGURE = re.compile(r"^(\w+) = (\S+)$")
PERIOD_NS = 50


class ReportError(Exception):
    pass


def read_figures(path, names):
    path = Path(path)
    if not path.is_file():
        raise ReportError(f"{path}: missing")
    found = {}
    for line in path.read_text(errors="replace").splitlines():
        match = FIGURE.match(line.strip())
        if not match or match.group(1) not in names:
            continue
        name, text = match.groups()
        if name in found:
            raise ReportError(f"{path}: {name} printed twice")
        try:
            value = float(text)
        except ValueError:
            raise ReportError(f"{path}: {name} reads {text!r}") from None
        if value != value or value in (float("inf"), float("-inf")):
            raise ReportError(f"{path}: {name} reads {text!r}")
        found[name] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise ReportError(f"{path}: no {', '.join(missing)}")
    return found


def read_route_errors(path):
    path = Path(path)
    if not path.is_file():
        raise ReportError(f"{path}: missing")
    try:
        metrics = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise ReportError(f"{path}: {error}") from None
    errors = metrics.get("detailedroute__route__drc_errors")
    if not isinstance(errors, int) or isinstance(errors, bool) or errors < 0:
        raise ReportError(f"{path}: no routed DRC count")
    return errors


def read_drc_database(path):
    path = Path(path)
    if not path.is_file():
        raise ReportError(f"{path}: missing")
    try:
        database = ElementTree.parse(path).getroot()
    except ElementTree.ParseError as error:
        raise ReportError(f"{path}: {error}") from None
    if database.findtext("top-cell") != "sequencer":
        raise ReportError(f"{path}: not a check of the sequencer")
    if not database.findall("categories/category"):
        raise ReportError(f"{path}: no rule was run")
    items = database.find("items")
    if items is None:
        raise ReportError(f"{path}: no item list")
    return len(items.findall("item"))


def count_cells(path, name):
    path = Path(path)
    if not path.is_file():
        raise ReportError(f"{path}: missing")
    return len(re.findall(rf"^\s*{re.escape(name)}\s", path.read_text(), re.MULTILINE))


def worst(values):
    if not values:
        raise ReportError("no corner to compare")
    corner = min(values, key=values.get)
    return corner, values[corner]


def figures(folder):
    folder = Path(folder)
    results = folder / "results" / STAGE
    output = {}

    # routing
    check = read_figures(folder / "check.rpt", ["unrouted_nets", "antenna_nets"])
    output["drc_errors"] = read_route_errors(folder / "logs" / STAGE / "5_2_route.json")
    output["gds_drc_errors"] = read_drc_database(folder / "reports" / STAGE / "6_drc.lyrdb")
    output["unrouted_nets"] = int(check["unrouted_nets"])
    output["antenna_nets"] = int(check["antenna_nets"])
    output["violations"] = sum(output[name] for name in ("drc_errors", "gds_drc_errors", "unrouted_nets", "antenna_nets"))

    # the clock gate must survive synthesis as the kit's cell
    gates = count_cells(results / "6_final.v", "sky130_fd_sc_hd__dlclkp_1")
    if gates != 1:
        raise ReportError(f"{results / '6_final.v'}: {gates} sky130_fd_sc_hd__dlclkp_1, expected 1")
    output["clock_gates"] = gates

    # timing, one corner at a time
    setup, hold = {}, {}
    for corner, liberty in TIMING_CORNERS.items():
        slack = read_figures(folder / f"timing_{liberty}.rpt", ["setup_slack_ns", "hold_slack_ns"])
        # OpenSTA answers with its infinity when no path is timed
        for name, value in slack.items():
            if abs(value) > PERIOD_NS:
                raise ReportError(f"timing_{liberty}.rpt: {name} = {value}, no path timed")
        setup[corner] = slack["setup_slack_ns"]
        hold[corner] = slack["hold_slack_ns"]
        output[f"setup_slack_{corner}_ns"] = setup[corner]
        output[f"hold_slack_{corner}_ns"] = hold[corner]
    output["setup_slack_ns"] = worst(setup)[1]
    output["hold_slack_ns"] = worst(hold)[1]

    # leakage with en low
    for corner, liberty in LEAKAGE_CORNERS.items():
        power = read_figures(folder / f"leakage_{liberty}.rpt", ["leakage_nw"])
        if power["leakage_nw"] <= 0:
            raise ReportError(f"leakage_{liberty}.rpt: no leakage, so no cell was matched")
        name = "leakage_uw" if corner == "fast" else f"leakage_{corner}_uw"
        output[name] = power["leakage_nw"] / 1000

    return output


def main(argv):
    folder = argv[1] if len(argv) > 1 else "build/flow"
    try:
        output = figures(folder)
    except ReportError as error:
        print(f"flow report: {error}", file=sys.stderr)
        return 1
    for name, value in output.items():
        if isinstance(value, int):
            print(f"{name} = {value}")
        else:
            print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
