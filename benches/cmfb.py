"""Common-mode loop gain of the cells on each ladder node, by double injection at their sense inputs."""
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
CELL_OUTPUTS = (6, 7)
# the common-mode sense gates and the compensation capacitors, each with the output it touches
SENSE_DEVICES = {"xs1": "outp", "xs2": "outn", "xc1": "outp", "xc2": "outn"}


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


def broken_top(text, node):
    """The filter top with every cell on the node sensing through the injection point."""
    positive, negative = NODES[node]
    lines, moved = [], 0
    for line in text.splitlines():
        fields = line.split()
        if fields and fields[0].lower().startswith("x") and fields[-1] == "ota":
            if fields[CELL_OUTPUTS[0]] in (positive, negative):
                sense = ("sensep", "sensen") if fields[CELL_OUTPUTS[0]] == positive else ("sensen", "sensep")
                fields = fields[:-1] + [f"{node}_{sense[0]}", f"{node}_{sense[1]}", "ota_break"]
                moved += 1
            line = " ".join(fields)
        if line.strip().lower().startswith(".ends"):
            lines += [f"vzp {node}_sensep {positive} dc 0 ac {{av}}", f"vzn {node}_sensen {negative} dc 0 ac {{av}}",
                      f"izp 0 {node}_sensep dc 0 ac {{ai}}", f"izn 0 {node}_sensen dc 0 ac {{ai}}"]
        lines.append(line)
    if moved < 2:
        raise measure.MeasureError(f"found {moved} cells on {node}")
    return "\n".join(lines) + "\n"


def probe(net):
    """Bench name of a net of the filter top: its outputs are the bench's own nets."""
    return net if net in ("outp", "outn") else f"xdut.{net}"


def deck(node, mode):
    test, sel = MODES[mode]
    positive, negative = (probe(net) for net in NODES[node])
    return f"""common-mode loop at {node} in {mode} mode
.include {os.environ['SIGNOFF_HEADER']}
.include {os.environ['SIGNOFF_NETLIST']}
.include ota_break.spice
.include top_{node}.spice
.include {ROOT}/benches/fixture.spice
.include {ROOT}/benches/nodeset.spice
.param av=1 ai=0
vsp sp 0 {{vdd/2 + 0.1}}
vsn sn 0 {{vdd/2 - 0.1}}
venx enx 0 {{vdd}}
vtestx testx 0 {{{test}*vdd}}
vselx selx 0 {{{sel}*vdd}}
vkickx kickx 0 0
vclkx clkx 0 0
.control
set num_threads=1
set wr_singlescale
save {positive} {negative} xdut.{node}_sensep xdut.{node}_sensen
ac dec 40 10k 1g
let voltage = -(v({positive}) + v({negative})) / (v(xdut.{node}_sensep) + v(xdut.{node}_sensen))
let vre = real(voltage)
let vim = imag(voltage)
wrdata voltage_{node}_{mode}.txt vre vim
alterparam av=0
alterparam ai=1
reset
save all
ac dec 40 10k 1g
let through = (v.xdut.vzp#branch + v.xdut.vzn#branch) / 2
let current = through / (1 - through)
let cre = real(current)
let cim = imag(current)
wrdata current_{node}_{mode}.txt cre cim
.endc
.end
"""


def loop_gain(folder, node, mode):
    frequency, voltage_re, voltage_im = measure.read_columns(folder / f"voltage_{node}_{mode}.txt", 3)
    check, current_re, current_im = measure.read_columns(folder / f"current_{node}_{mode}.txt", 3)
    if len(check) != len(frequency):
        raise measure.MeasureError(f"the two injections at {node} in {mode} mode differ in length")
    gains = [measure.tian(complex(vr, vi), complex(cr, ci))
             for vr, vi, cr, ci in zip(voltage_re, voltage_im, current_re, current_im)]
    return frequency, gains


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    for variable in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if variable not in os.environ:
            raise measure.MeasureError(f"{variable} is not set")
    (folder / "ota_break.spice").write_text(broken_cell((ROOT / "cells/ota.spice").read_text()))
    top = (ROOT / "top/filter.spice").read_text()
    worst = None
    for node in NODES:
        (folder / f"top_{node}.spice").write_text(broken_top(top, node))
        for mode in MODES:
            path = folder / f"cmfb_{node}_{mode}.sp"
            path.write_text(deck(node, mode))
            result = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True)
            (folder / f"cmfb_{node}_{mode}.log").write_text(result.stdout + result.stderr)
            if result.returncode != 0:
                raise measure.MeasureError(f"ngspice failed at {node} in {mode} mode")
            frequency, gains = loop_gain(folder, node, mode)
            margin = measure.phase_margin(frequency, gains)
            print(f"pm_{node}_{mode}_deg = {margin:.2f}")
            worst = margin if worst is None else min(worst, margin)
    print(f"pm_deg = {worst:.2f}")


if __name__ == "__main__":
    try:
        main()
    except measure.MeasureError as error:
        print(f"cmfb: {error}", file=sys.stderr)
        sys.exit(1)
