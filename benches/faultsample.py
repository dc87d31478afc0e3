"""Every element-level fault of the coverage list applied to a copy of the project, on transistors."""
import argparse
import math
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import budget
import coverage
import measure
import oscroute

ROOT = Path(__file__).resolve().parents[1]
CONFIG = "runs/faultsample.toml"
BENCH = "oscroute"
FIGURES = ("start_us", "mhz", "amp_mv", "route_mhz", "route_amp_mv")
SCALES = (1e6, 1e-6, 1e3, 1e-6, 1e3)

# drawn cells by their instances in the layout script, schematic cells by their instances in the top
DRAWN = {"gin": ("xgin1", "xgin2"), "gt1": ("xgt1",), "g12": ("xg12",), "g21": ("xg21",), "g32": ("xg32",)}
SCHEMATIC = {"g23": "xg23", "g34": "xg34", "g43": "xg43", "gt4": "xgt4"}

# a node's integrating capacitor is its fixed units with its trim bank, drawn in section 1 and schematic in section 2
SECTION1_SIDES = {"c1": ("c1", "to0", "to1", "to2", "to3", "to4"), "c2": ("c2f", "ti0", "ti1", "ti2", "ti3", "ti4")}
SECTION2_BANKS = {"c3": "triminner", "c4": "trimouter"}

# devices that set a cell's transconductance and current, by name prefix; enable and off switches stay
OTA_SCALED = ("xm", "xt", "xp", "xs", "xr", "xc")
PFOTA_SCALED = ("xin", "xr", "xt", "xld", "xc")


class SampleError(Exception):
    pass


def junctions(width):
    return f"ad={width * 0.29:.4g} as={width * 0.29:.4g} pd={2 * width + 0.58:.4g} ps={2 * width + 0.58:.4g}"


def scale_spice_device(line, factor):
    """One kit device line of a cell drawn factor times larger: MOS wider, resistor shorter, MIM larger."""
    fields = line.split(" $ ")[0].split()
    values = {key: float(value) for key, value in (field.split("=", 1) for field in fields if "=" in field)}
    positional = [field for field in fields if "=" not in field]
    model = positional[-1]
    if "fet" in model:
        width = round(values["w"] * factor, 2)
        return f"{' '.join(positional)} w={width:g} l={values['l']:g} {junctions(width)}"
    if "res_high_po" in model:
        return f"{' '.join(positional)} w={values['w']:g} l={round(values['l'] / factor, 2):g}"
    if "cap_mim" in model:
        side = math.sqrt(factor)
        return f"{' '.join(positional)} w={round(values['w'] * side, 2):g} l={round(values['l'] * side, 2):g}"
    raise SampleError(f"no scaling for {model}")


def scaled_subckt(text, name, new_name, factor, prefixes):
    """A copy of one subcircuit of a cell file with its named devices scaled."""
    match = re.search(rf"^\.subckt {name} .*?^\.ends\b[^\n]*\n?", text, flags=re.M | re.S)
    if not match:
        raise SampleError(f"no subcircuit {name}")
    lines = []
    for line in match.group(0).splitlines():
        if line.startswith(f".subckt {name} "):
            line = line.replace(f".subckt {name} ", f".subckt {new_name} ", 1)
        elif line.lower().startswith(prefixes):
            line = scale_spice_device(line, factor)
        lines.append(line)
    return "\n".join(lines) + "\n"


def scale_layout_item(item, factor, prefixes):
    """One device entry of the layout script's cell table, drawn factor times larger."""
    fields = item.split()
    kind, name = fields[0], fields[1]
    if not name.startswith(prefixes):
        return item
    if kind == "mos":
        fields[3] = f"{round(float(fields[3]) * factor, 2):g}"
    elif kind in ("res", "hairpin"):
        fields[3] = f"{round(float(fields[3]) / factor, 2):g}"
    elif kind == "mim":
        fields[2] = fields[2] + "f"
    return " ".join(fields)


def scaled_layout_cell(script, cell, new_cell, factor, prefixes):
    """The layout script with a scaled copy of one cell table, its ports and its capacitor sides."""
    match = re.search(rf"^set cells\({cell}\) \{{\n(.*?)^\}}\n", script, flags=re.M | re.S)
    if not match:
        raise SampleError(f"no cell table {cell} in the layout script")
    body = re.sub(r"\{((?:mos|res|hairpin|mim) [^{}]*)\}",
                  lambda item: "{" + scale_layout_item(item.group(1), factor, prefixes) + "}", match.group(1))
    sides = {item.split()[1] for item in re.findall(r"\{mim ([^{}]*)\}", match.group(1))
             if item.split()[0].startswith(prefixes)}
    extra = "".join(f"set side({side}f) [expr {{$side({side}) * {math.sqrt(factor):.6f}}}]\n" for side in sorted(sides))
    ports = re.search(rf"^set ports\({cell}\) .*$", script, flags=re.M)
    if not ports:
        raise SampleError(f"no ports of {cell} in the layout script")
    copy = f"set cells({new_cell}) {{\n{body}}}\nset ports({new_cell}) $ports({cell})\n{extra}"
    return script[:ports.end()] + "\n" + copy + script[ports.end():]


def place_variant(script, instances, cell, variant):
    """Place the variant cell for the named instances of the top cell's upper row."""
    loop = "foreach {instance nets} $upper {\n"
    if script.count(loop) != 1:
        raise SampleError("the layout script's upper row loop is not where the fault expects it")
    head, tail = script.split(loop)
    end = tail.index("\n}\n")
    body = tail[:end]
    replaced = body.replace(f"$size({cell})", "$size($cell)").replace(f"$pinout({cell})", "$pinout($cell)")
    replaced = replaced.replace(f"$ports({cell})", "$ports($cell)").replace(f"place {cell} ", "place $cell ")
    if replaced == body:
        raise SampleError("the upper row loop does not place the cell by name")
    choose = f"  set cell [expr {{[lsearch {{{' '.join(instances)}}} $instance] >= 0 ? \"{variant}\" : \"{cell}\"}}]\n"
    script = head + loop + choose + replaced + tail[end:]
    return add_to_cell_lists(script, variant)


def add_to_cell_lists(script, variant):
    script, count = re.subn(r"foreach cell \{ota pfota pfmux splitsw caps\}",
                            f"foreach cell {{ota pfota pfmux splitsw caps {variant}}}", script)
    if count != 2:
        raise SampleError("the layout script no longer makes and draws its cells in two loops")
    return script


def scale_side(script, key, factor):
    script, count = re.subn(rf"^set side\({key}\) ([0-9.]+)$",
                            lambda match: f"set side({key}) {round(float(match.group(1)) * math.sqrt(factor), 2):g}",
                            script, flags=re.M)
    if count != 1:
        raise SampleError(f"no side({key}) in the layout script")
    return script


def scale_instances(text, names, factor):
    """MIM instances of a netlist resized by factor in area."""
    lines, found = [], 0
    for line in text.splitlines():
        if line.split() and line.split()[0] in names:
            line = scale_spice_device(line, factor)
            found += 1
        lines.append(line)
    if found != len(names):
        raise SampleError(f"found {found} of the instances {names}")
    return "\n".join(lines) + "\n"


def apply(copy, element, factor):
    """Write the fault into the copy."""
    layout, cells, top = copy / "layout/core.tcl", copy / "cells", copy / "top/filter.spice"
    if element in DRAWN:
        script = scaled_layout_cell(layout.read_text(), "ota", "otaf", factor, OTA_SCALED)
        layout.write_text(place_variant(script, DRAWN[element], "ota", "otaf"))
        return
    if element in SCHEMATIC:
        # a cell of its own, since the sign-off netlist takes each listed cell's own subcircuit alone
        (cells / "otaf.spice").write_text(scaled_subckt((cells / "ota.spice").read_text(), "ota", "otaf", factor,
                                                        OTA_SCALED))
        config = copy / CONFIG
        text, count = re.subn(r'"ota", ', '"ota", "otaf", ', config.read_text())
        if count != 2:
            raise SampleError(f"{CONFIG} no longer lists ota in its library and its testbench")
        config.write_text(text)
        text, count = re.subn(rf"^({SCHEMATIC[element]} .* )ota$", r"\1otaf", top.read_text(), flags=re.M)
        if count != 1:
            raise SampleError(f"no instance {SCHEMATIC[element]} of ota in the top")
        top.write_text(text)
        return
    if element == "pf":
        path = cells / "pfota.spice"
        text = path.read_text()
        path.write_text(scaled_subckt(text, "pfota", "pfota", factor, PFOTA_SCALED))
        script = layout.read_text()
        scaled = scaled_layout_cell(script, "pfota", "pfotaf", factor, PFOTA_SCALED)
        scaled = re.sub(r"^set cells\(pfota\) \{\n.*?^\}\n", "", scaled, count=1, flags=re.M | re.S)
        scaled = scaled.replace("set cells(pfotaf) {", "set cells(pfota) {").replace(
            "set ports(pfotaf) $ports(pfota)\n", "")
        layout.write_text(scaled)
        return
    if element in SECTION1_SIDES:
        script = layout.read_text()
        for key in SECTION1_SIDES[element]:
            script = scale_side(script, key, factor)
        layout.write_text(script)
        return
    # section 2's banks are the only schematic instances of their cells, since the core's are extracted
    if element in ("c3", "c4"):
        bank = cells / f"{SECTION2_BANKS[element]}.spice"
        bank.write_text(scaled_subckt(bank.read_text(), SECTION2_BANKS[element], SECTION2_BANKS[element], factor, ("xc",)))
        node = "n3" if element == "c3" else "n4"
        top.write_text(scale_instances(top.read_text(), [f"xcf{node}_1", f"xcf{node}_2"], factor))
        return
    raise SampleError(f"no fault for element {element}")


def section_figures(record):
    """Start, frequency and amplitude before the route and frequency after it, or None for a dead section."""
    time, positive, negative = measure.read_columns(record, 3)
    try:
        return oscroute.readings(time, [p - n for p, n in zip(positive, negative)])
    except measure.MeasureError:
        return None


def snapshot(folder):
    """The project's files as they stand when the sample starts, which every case copies."""
    archive = folder / "project.tar"
    subprocess.run(["tar", "--exclude=./build", "--exclude=./.git", "-cf", str(archive), "."], cwd=ROOT, check=True)
    return archive


def run_case(folder, name, element, factor):
    copy = folder / name
    if copy.exists():
        shutil.rmtree(copy)
    copy.mkdir(parents=True)
    subprocess.run(["tar", "-xf", str(folder / "project.tar")], cwd=copy, check=True)
    if element:
        apply(copy, element, factor)
    log = open(copy / "sample.log", "w")
    subprocess.run(["make", "layout"], cwd=copy, check=True, stdout=log, stderr=subprocess.STDOUT)
    result = subprocess.run(["signoff", "sim", CONFIG, BENCH, "--corner", "typical"], cwd=copy,
                            capture_output=True, text=True)
    log.write(result.stdout + result.stderr)
    log.close()
    records = sorted(copy.glob(f"build/signoff/*{BENCH}*/spec/{BENCH}/typical/osc_s[12].txt"))
    if len(records) != 2:
        return name, None, f"signoff sim exited {result.returncode} and left {len(records)} section records"
    try:
        return name, [section_figures(record) for record in records], None
    except measure.MeasureError as error:
        return name, None, str(error)


# verdicts of the transistor readings by the sequencer's rules, beside the model's

def read_table(path, columns):
    """Rows of a whitespace table by their first field, each a dict of the named columns."""
    path = Path(path)
    if not path.exists():
        raise SampleError(f"{path} is missing")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if not lines or lines[0][0] != "case":
        raise SampleError(f"{path} has no header line")
    header = lines[0]
    missing = [name for name in columns if name not in header]
    if missing:
        raise SampleError(f"{path} lacks the columns {' '.join(missing)}")
    rows = {}
    for fields in lines[1:]:
        if len(fields) != len(header):
            raise SampleError(f"{path}: the row {fields[0]} has {len(fields)} fields, expected {len(header)}")
        rows[fields[0]] = {name: fields[header.index(name)] for name in columns}
    return rows


def transistor_reading(row, section, windows, fine, step):
    """What the sequencer would read from one section of a transistor run, in both modes."""
    if row[f"s{section}_mhz"] == "dead":
        return {"started": False, "count": 0, "fcount": None, "rcount": None, "amp": 0}
    start = float(row[f"s{section}_start_us"]) * 1e-6
    frequency = float(row[f"s{section}_mhz"]) * 1e6
    fcount = coverage.fine_count(frequency)
    return {"started": start <= windows["START_TIMEOUT"] / coverage.CLOCK,
            "count": coverage.section_count(frequency),
            "fcount": fcount if fcount <= fine["FINE_COUNT_MAX"] else None,
            "rcount": coverage.fine_count(float(row[f"s{section}_route_mhz"]) * 1e6),
            "amp": budget.amplitude_code(float(row[f"s{section}_amp_mv"]) * 1e-3, step)}


def judge_sample(transistors, predictions, sequencer, step):
    """One line a case with the transistors' and the model's readings and verdicts, and the disagreements."""
    windows = coverage.sequencer_windows(sequencer)
    fine = coverage.fine_windows(sequencer)
    names = [f"s{section}_{key}" for section in (1, 2) for key in ("start_us", "mhz", "amp_mv", "route_mhz")]
    measured = read_table(transistors, names)
    model_columns = ("count1", "count2", "fcount1", "fcount2", "rcount1", "rcount2", "amp1", "amp2", "fine1", "fine2")
    predicted = read_table(predictions, model_columns)
    lines, disagreements = [], []
    for name, row in measured.items():
        if name not in predicted:
            raise SampleError(f"the model's table has no case {name}")
        sections = [transistor_reading(row, section, windows, fine, step) for section in (1, 2)]
        spec = coverage.sequencer_verdict(sections[0]["count"], sections[1]["count"], sections[0]["started"],
                                          sections[1]["started"], windows)
        verdict = all(coverage.fine_verdict(sections, fine))
        model = predicted[name]
        model_verdict = model["fine1"] == "1" and model["fine2"] == "1"
        readings = " ".join(str(section[key]) for key in ("count", "fcount", "rcount", "amp") for section in sections)
        modelled = " ".join(model[key] for key in model_columns[:8])
        agree = verdict == model_verdict
        lines.append(f"{name} {readings} {'pass' if verdict else 'fail'} {'pass' if all(spec) else 'fail'} | "
                     f"{modelled} {'pass' if model_verdict else 'fail'} {'agree' if agree else 'DISAGREE'}")
        if not agree:
            disagreements.append(name)
    return lines, disagreements


def cases():
    yield "nominal", None, 1.0
    for element in coverage.ELEMENTS:
        for factor in (1 + coverage.DEVIATION, 1 - coverage.DEVIATION):
            yield coverage.label(element, factor), element, factor


def main(arguments):
    parser = argparse.ArgumentParser(prog="faultsample.py")
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--only", nargs="*")
    parser.add_argument("--judge", nargs=2, metavar=("TRANSISTORS", "MODEL"))
    parser.add_argument("--step-mv", type=float)
    options = parser.parse_args(arguments)
    if options.judge:
        if not options.step_mv or options.step_mv <= 0:
            raise SampleError("--judge needs the threshold step at typical, --step-mv")
        lines, disagreements = judge_sample(*options.judge, coverage.SEQUENCER, options.step_mv * 1e-3)
        print("case count1 count2 fcount1 fcount2 rcount1 rcount2 amp1 amp2 fine spec | model: count1 count2 "
              "fcount1 fcount2 rcount1 rcount2 amp1 amp2 fine")
        print("\n".join(lines))
        print(f"disagreements: {' '.join(disagreements) if disagreements else 'none'}")
        return 0
    folder = ROOT / "build" / "faultsample"
    folder.mkdir(parents=True, exist_ok=True)
    chosen = [case for case in cases() if not options.only or case[0] in options.only]
    snapshot(folder)
    revision = subprocess.run(["git", "describe", "--always", "--dirty"], cwd=ROOT, capture_output=True, text=True)
    print(f"revision {revision.stdout.strip() or 'unknown'}")
    with ThreadPoolExecutor(max_workers=options.jobs) as pool:
        results = list(pool.map(lambda case: run_case(folder, *case), chosen))
    lines = ["case " + " ".join(f"s{section}_{key}" for section in (1, 2) for key in FIGURES)]
    failed = 0
    for name, sections, error in results:
        if sections is None:
            lines.append(f"{name} failed: {error}")
            failed += 1
            continue
        fields = []
        for reading in sections:
            fields += ["dead"] * len(FIGURES) if reading is None else [
                f"{value * scale:.5g}" for value, scale in zip(reading, SCALES)]
        lines.append(f"{name} " + " ".join(fields))
    (folder / "figures.txt").write_text("\n".join(lines) + "\n")
    print("\n".join(lines))
    return 1 if failed else 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except (SampleError, coverage.CoverageError, subprocess.CalledProcessError) as error:
        print(f"faultsample: {error}", file=sys.stderr)
        sys.exit(1)
