"""Common-mode loop margin of each ladder node, by injection at the node or, with --break, at the cells' sense devices."""
import os
import re
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure

ROOT = Path(__file__).resolve().parents[1]
NODES = {"n1": ("n1p", "n1n"), "n2": ("n2p", "n2n"), "n3": ("n3p", "n3n"), "n4": ("outp", "outn")}
MODES = {"normal": (0, 0), "section1": (1, 0), "section2": (1, 1)}
CORE_NODES = ("n1", "n2")
CELL_OUTPUTS = (6, 7)
# the common-mode sense gates and the compensation capacitors, each with the output it touches
SENSE_DEVICES = {"xs1": "outp", "xs2": "outn", "xc1": "outp", "xc2": "outn"}


def probe(net):
    """Testbench name of a net of the filter top: its outputs are the testbench's own nets."""
    return net if net in ("outp", "outn") else f"xdut.{net}"


def code_lines():
    """The trim code sources, at the code that the run names in SIGNOFF_CODE or else at the default."""
    text = (ROOT / "benches" / "code.spice").read_text()
    value = os.environ.get("SIGNOFF_CODE")
    if value is None:
        return [f".include {ROOT}/benches/code.spice"]
    try:
        code = float(value)
    except ValueError:
        raise measure.MeasureError(f"trim code {value} is not a number")
    if code != int(code) or not 0 <= code <= 63:
        raise measure.MeasureError(f"trim code {value} is not a code from 0 to 63")
    text, count = re.subn(r"^\.param code=\d+$", f".param code={int(code)}", text, flags=re.M)
    if count != 1:
        raise measure.MeasureError("benches/code.spice has no single code parameter")
    return text.splitlines()


def header(title, mode, includes):
    test, sel = MODES[mode]
    lines = [title, f".include {os.environ['SIGNOFF_HEADER']}", f".include {os.environ['SIGNOFF_NETLIST']}"]
    lines += [f".include {name}" for name in includes]
    lines += [f".include {ROOT}/benches/fixture.spice"] + code_lines() + [
              f".include {ROOT}/benches/hold.spice",
              f".include {ROOT}/benches/nodeset.spice",
              "vsp sp 0 {vdd/2 + 0.1}", "vsn sn 0 {vdd/2 - 0.1}", "venx enx 0 {vdd}",
              f"vtestx testx 0 {{{test}*vdd}}", f"vselx selx 0 {{{sel}*vdd}}", "vkickx kickx 0 0", "vclkx clkx 0 0"]
    return "\n".join(lines) + "\n"


# injection at the node

def injection_deck(node, mode):
    positive, negative = (probe(net) for net in NODES[node])
    return header(f"common-mode admittance of {node} in {mode} mode", mode, [f"{ROOT}/top/filter.spice"]) + f"""
* one ampere into each rail
iinjp 0 {positive} dc 0 ac 1
iinjn 0 {negative} dc 0 ac 1
.control
set num_threads=1
set wr_singlescale
save {positive} {negative}
ac dec 40 10k 1g
let common = (v({positive}) + v({negative})) / 2
let cre = real(common)
let cim = imag(common)
wrdata common_{node}_{mode}.txt cre cim
.endc
.end
"""


def injection_margin(folder, node, mode):
    frequency, real, imaginary = measure.read_columns(folder / f"common_{node}_{mode}.txt", 3)
    impedances = [complex(re, im) for re, im in zip(real, imaginary)]
    return measure.phase_margin(frequency, measure.injected_loop_gain(frequency, impedances), integrating=True)


# loop broken at the sense devices

def broken_cell(text):
    """The ota with its common-mode sense gates and compensation moved from the outputs to two new pins."""
    cell = text.replace(".subckt ota vdd vss en inp inn outp outn nbias vcm",
                        ".subckt ota_break vdd vss en inp inn outp outn nbias vcm sensep sensen")
    moved = 0
    for device, output in SENSE_DEVICES.items():
        pattern = re.compile(rf"^({device}\s.*?)\b{output}\b", re.M)
        cell, count = pattern.subn(lambda match: match.group(1) + ("sensep" if output == "outp" else "sensen"), cell, count=1)
        moved += count
    if moved != len(SENSE_DEVICES) or ".subckt ota_break" not in cell:
        raise measure.MeasureError("the ota no longer has the common-mode sense devices this testbench breaks")
    return re.sub(r"^\.ends.*$", ".ends ota_break", cell, flags=re.M)


def broken_level(text, node):
    """A subcircuit with every ota on the node sensing through the injection point."""
    positive, negative = NODES[node]
    lines, moved, moved_here = [], 0, 0
    for line in text.splitlines():
        fields = line.split()
        if fields and fields[0].lower() == ".subckt":
            moved_here = 0
        if fields and fields[0].lower().startswith("x") and fields[-1] == "ota":
            if fields[CELL_OUTPUTS[0]] in (positive, negative):
                sense = ("sensep", "sensen") if fields[CELL_OUTPUTS[0]] == positive else ("sensen", "sensep")
                fields = fields[:-1] + [f"{node}_{sense[0]}", f"{node}_{sense[1]}", "ota_break"]
                moved += 1
                moved_here += 1
            line = " ".join(fields)
        # the injection goes only into the subcircuit that holds the node's cells
        if line.strip().lower().startswith(".ends") and moved_here:
            lines += [f"vzp {node}_sensep {positive} dc 0 ac {{av}}", f"vzn {node}_sensen {negative} dc 0 ac {{av}}",
                      f"izp 0 {node}_sensep dc 0 ac {{ai}}", f"izn 0 {node}_sensen dc 0 ac {{ai}}"]
        lines.append(line)
    if moved < 2:
        raise measure.MeasureError(f"found {moved} cells on {node}")
    return "\n".join(lines) + "\n"


def broken_netlists(node):
    """The filter top, and for a node inside the core a renamed core, with the node's loop broken."""
    top = (ROOT / "top/filter.spice").read_text()
    if node not in CORE_NODES:
        return broken_level(top, node), "xdut."
    core = broken_level((ROOT / "cells/core.spice").read_text(), node)
    core, renamed = re.subn(r"^\.subckt core\b", ".subckt core_break", core, flags=re.M)
    top, placed = re.subn(r"\bcore$", "core_break", top, flags=re.M)
    if renamed != 1 or placed != 1:
        raise measure.MeasureError("the core is no longer one subcircuit placed once in the filter top")
    return core + top, "xdut.xcore."


def break_deck(node, mode, scope):
    positive, negative = (probe(net) for net in NODES[node])
    return header(f"common-mode loop at {node} in {mode} mode", mode,
                  ["ota_break.spice", f"top_{node}.spice"]) + f"""
.param av=1 ai=0
.control
set num_threads=1
set wr_singlescale
save {positive} {negative} {scope}{node}_sensep {scope}{node}_sensen
ac dec 40 10k 1g
let voltage = -(v({positive}) + v({negative})) / (v({scope}{node}_sensep) + v({scope}{node}_sensen))
let vre = real(voltage)
let vim = imag(voltage)
wrdata voltage_{node}_{mode}.txt vre vim
alterparam av=0
alterparam ai=1
reset
save all
ac dec 40 10k 1g
let through = (v.{scope}vzp#branch + v.{scope}vzn#branch) / 2
let current = through / (1 - through)
let cre = real(current)
let cim = imag(current)
wrdata current_{node}_{mode}.txt cre cim
.endc
.end
"""


def break_margin(folder, node, mode):
    frequency, voltage_re, voltage_im = measure.read_columns(folder / f"voltage_{node}_{mode}.txt", 3)
    check, current_re, current_im = measure.read_columns(folder / f"current_{node}_{mode}.txt", 3)
    if len(check) != len(frequency):
        raise measure.MeasureError(f"the two injections at {node} in {mode} mode differ in length")
    gains = [measure.tian(complex(vr, vi), complex(cr, ci))
             for vr, vi, cr, ci in zip(voltage_re, voltage_im, current_re, current_im)]
    return measure.phase_margin(frequency, gains)


def simulate(folder, name, text):
    path = folder / f"{name}.sp"
    path.write_text(text)
    result = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True)
    (folder / f"{name}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise measure.MeasureError(f"ngspice failed in {name}")


def main(arguments):
    if arguments not in ([], ["--break"]):
        raise measure.MeasureError("usage: cmfb.py [--break]")
    broken = arguments == ["--break"]
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    for variable in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if variable not in os.environ:
            raise measure.MeasureError(f"{variable} is not set")
    if broken:
        (folder / "ota_break.spice").write_text(broken_cell((ROOT / "cells/ota.spice").read_text()))
    margins = {}
    for node in NODES:
        if broken:
            netlist, scope = broken_netlists(node)
            (folder / f"top_{node}.spice").write_text(netlist)
        for mode in MODES:
            if broken:
                simulate(folder, f"cmfb_{node}_{mode}", break_deck(node, mode, scope))
                margin = break_margin(folder, node, mode)
            else:
                simulate(folder, f"cmfb_{node}_{mode}", injection_deck(node, mode))
                margin = injection_margin(folder, node, mode)
            margins[f"{node}_{mode}"] = margin
    report(margins)


def report(margins):
    """Print each margin and the worst of them."""
    if not margins:
        raise measure.MeasureError("no margin was measured")
    for case, margin in margins.items():
        print(f"pm_{case}_deg = {margin:.2f}")
    print(f"pm_deg = {min(margins.values()):.2f}")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except measure.MeasureError as error:
        print(f"cmfb: {error}", file=sys.stderr)
        sys.exit(1)
