"""Supply current of the sequencer as kit standard cells, summed with the filter's own power decks."""
import os
import re
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import model

ROOT = Path(__file__).resolve().parents[1]
SOURCES = ("rtl/clock_gate.sv", "rtl/sequencer.sv")
TOP = "sequencer"
LIBERTY = "sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib"

# pins tied to the block's supplies, and the only pins that may be left open
POWER_PINS = {"VPWR": "vccd", "VPB": "vccd", "VGND": "vss", "VNB": "vss"}
OUTPUT_PINS = {"X", "Y", "Q", "Q_N", "HI", "LO", "GCLK", "COUT", "SUM"}

# deck timing: por_n and en low, then por_n high, then en high and idle, then one self-test started.
# Each window is a whole number of clock periods and ends a period before the next input edge,
# because the average runs to the first time point past its end, and that point may fall on the
# edge's milliampere spike: the off window once ended on en's edge and read 8.2 uA for 0.95 uA.
POR_AT = 0.1e-6
EN_AT = 0.65e-6
START_AT = 1.25e-6
STOP = 1.65e-6
WINDOWS = {"off": (0.2e-6, 0.6e-6), "idle": (0.8e-6, 1.2e-6), "busy": (1.35e-6, 1.65e-6)}

IDENTIFIER = r"(?:\\\S+|[A-Za-z_][A-Za-z0-9_$]*)(?:\s*\[\d+\])?"


class NetlistError(Exception):
    pass


# kit subcircuits

def subckt_pins(text):
    """Pin order of every .subckt in a SPICE text, continuation lines joined."""
    pins = {}
    joined = re.sub(r"\n\+", " ", text)
    for line in joined.splitlines():
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt":
            pins[words[1]] = words[2:]
    return pins


# gate-level Verilog as written by Yosys

def net_name(text, names=None):
    """A Verilog net as a SPICE node name: code[3] becomes code_3."""
    original = re.sub(r"\s+", "", text).lstrip("\\")
    name = text.strip()
    if name.startswith("\\"):
        name = name[1:]
    name = re.sub(r"\s+", "", name)
    name = re.sub(r"[^A-Za-z0-9_]", "_", name).strip("_") or "_"
    if names is not None:
        if names.setdefault(name, original) != original:
            raise NetlistError(f"{original} and {names[name]} both become node {name}")
    return name


def read_gates(text):
    """Module name, ports in order with their direction, and cell instances of a flat netlist."""
    body = re.sub(r"/\*.*?\*/", " ", text, flags=re.S)
    body = re.sub(r"//[^\n]*", " ", body)
    head = re.match(r"\s*module\s+(\S+)\s*\((.*?)\)\s*;", body, re.S)
    if not head:
        raise NetlistError("no module header")
    if not re.search(r"\bendmodule\s*$", body):
        raise NetlistError("no endmodule at the end")
    if len(re.findall(r"\bmodule\b", body)) != 1:
        raise NetlistError("more than one module, so the netlist is not flat")
    name = head.group(1)
    names = {}
    order = [net_name(port, names) for port in head.group(2).split(",") if port.strip()]
    statements = body[head.end():body.rindex("endmodule")].split(";")

    directions, instances, aliases, labels = {}, [], [], {}
    for statement in statements:
        statement = " ".join(statement.split())
        if not statement:
            continue
        declaration = re.fullmatch(r"(input|output|inout|wire)\s*(\[\d+:\d+\])?\s*(" + IDENTIFIER + r")", statement)
        if declaration:
            kind, width, net = declaration.groups()
            if width and kind != "wire":
                raise NetlistError(f"bus port {net}: split the ports first")
            if kind == "inout":
                raise NetlistError(f"inout port {net}")
            node = net_name(net, names)
            if kind in ("input", "output"):
                directions[node] = kind
            continue
        alias = re.fullmatch(r"assign\s+(" + IDENTIFIER + r")\s*=\s*(" + IDENTIFIER + r")", statement)
        if alias:
            aliases.append((net_name(alias.group(1), names), net_name(alias.group(2), names)))
            continue
        instance = re.fullmatch(r"(sky130_\w+)\s+(" + IDENTIFIER + r")\s*\((.*)\)", statement)
        if not instance:
            raise NetlistError(f"unread statement: {statement[:80]}")
        cell, label, pins = instance.groups()
        connections = {}
        for pin in re.findall(r"\.\s*(\w+)\s*\(([^()]*)\)", pins):
            pin_name, net = pin[0], pin[1].strip()
            if pin_name in connections:
                raise NetlistError(f"{label}: pin {pin_name} connected twice")
            if not net:
                continue
            if not re.fullmatch(IDENTIFIER, net):
                raise NetlistError(f"{label}: pin {pin_name} is tied to {net}, not to a net")
            connections[pin_name] = net_name(net, names)
        if re.sub(r"\.\s*\w+\s*\([^()]*\)|[\s,]", "", pins):
            raise NetlistError(f"{label}: unread connection list")
        instances.append((cell, net_name(label, labels), connections))

    missing = [port for port in order if port not in directions]
    if missing:
        raise NetlistError(f"ports without a direction: {', '.join(missing)}")
    if not instances:
        raise NetlistError("no cell")
    ports = [(port, directions[port]) for port in order]
    return name, ports, instances, aliases


def resolve(aliases):
    """Map every aliased net to one representative, so that assign statements join nets."""
    parent = {}

    def find(net):
        while parent.get(net, net) != net:
            net = parent[net]
        return net

    for left, right in aliases:
        parent[find(left)] = find(right)
    return {net: find(net) for net in parent}


def to_spice(gates, pins, supply="vccd", ground="vss"):
    """A SPICE subcircuit of kit cells, its ports in the netlist's order followed by the supplies."""
    name, ports, instances, aliases = gates
    merged = resolve(aliases)
    port_names = [port for port, _ in ports]
    port_nodes = {merged.get(port, port) for port in port_names}
    if len(port_nodes) != len(port_names):
        raise NetlistError("two ports are joined by an assign")
    # keep the port's own name for a port that an assign joins to an inner net
    rename = {merged.get(port, port): port for port in port_names}

    def node(net):
        net = merged.get(net, net)
        return rename.get(net, net)

    lines = [f".subckt {name}_gates {' '.join(port_names)} {supply} {ground}"]
    for cell, label, connections in instances:
        if cell not in pins:
            raise NetlistError(f"{label}: no subcircuit for {cell}")
        unknown = set(connections) - set(pins[cell])
        if unknown:
            raise NetlistError(f"{label}: {cell} has no pin {', '.join(sorted(unknown))}")
        nodes = []
        for pin in pins[cell]:
            if pin in POWER_PINS:
                nodes.append(supply if POWER_PINS[pin] == "vccd" else ground)
            elif pin in connections:
                nodes.append(node(connections[pin]))
            elif pin in OUTPUT_PINS:
                nodes.append(f"open_{label}_{pin}")
            else:
                raise NetlistError(f"{label}: input {pin} of {cell} is not connected")
        lines.append(f"x{label} {' '.join(nodes)} {cell}")
    lines.append(".ends")
    return "\n".join(lines) + "\n"


def cells_used(gates):
    return sorted({cell for cell, _, _ in gates[2]})


# synthesis

def synthesise(folder):
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise NetlistError("PDK_ROOT is not set")
    liberty = Path(pdk) / LIBERTY
    if not liberty.is_file():
        raise NetlistError(f"{liberty} is missing")
    folder = Path(folder).resolve()
    netlist = folder / "sequencer_gates.v"
    sources = " ".join(str(ROOT / source) for source in SOURCES)
    dont_use = "-dont_use sky130_fd_sc_hd__lpflow_* -dont_use sky130_fd_sc_hd__probe*"
    script = f"""read_liberty -lib {liberty}
read_verilog -sv -DSKY130_HD {sources}
synth -top {TOP} -flatten
dfflibmap -liberty {liberty} {dont_use}
abc -liberty {liberty} {dont_use}
hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
splitnets -ports
opt_clean -purge
insbuf -buf sky130_fd_sc_hd__buf_1 A X
opt_clean -purge
check -assert
stat -liberty {liberty}
write_verilog -noattr -noexpr -nohex -nodec {netlist}
"""
    path = Path(folder) / "synth.ys"
    path.write_text(script)
    result = subprocess.run(["yosys", "-q", "-l", "synth.log", path.name], cwd=folder,
                            capture_output=True, text=True)
    if result.returncode != 0 or not netlist.is_file():
        raise NetlistError(f"yosys failed, see {Path(folder) / 'synth.log'}")
    return netlist.read_text()


# decks

def sequencer_deck(gates):
    name, ports, _, _ = gates
    directions = dict(ports)
    inputs = {"clk", "en", "start", "cmp", "fine", "tune", "por_n"}
    if {port for port, kind in ports if kind == "input"} != inputs:
        raise NetlistError("the sequencer's inputs are not clk, en, start, cmp, fine, tune and por_n")
    for output in ("test", "trim_5"):
        if directions.get(output) != "output":
            raise NetlistError(f"the sequencer has no {output} output")
    port_list = " ".join(port for port, _ in ports)
    return f"""sequencer supply current on vccd
{model.kit_includes()}.include sequencer_gates.spice
.option klu

vvccd vccd 0 {{vccd}}
vdrive drive 0 {{vccd}}
vclkx clkx 0 pulse(0 {{vccd}} 0 1n 1n 24n 50n)
venx enx 0 pwl(0 0 {EN_AT} 0 {EN_AT + 1e-9} {{vccd}})
vstartx startx 0 pwl(0 0 {START_AT} 0 {START_AT + 1e-9} {{vccd}})
vcmpx cmpx 0 0
vfinex finex 0 0
vtunex tunex 0 0
vporx porx 0 pwl(0 0 {POR_AT} 0 {POR_AT + 1e-9} {{vccd}})

* inputs through kit buffers on their own supply
xbclk clkx 0 0 drive drive clk sky130_fd_sc_hd__buf_2
xben enx 0 0 drive drive en sky130_fd_sc_hd__buf_2
xbstart startx 0 0 drive drive start sky130_fd_sc_hd__buf_2
xbcmp cmpx 0 0 drive drive cmp sky130_fd_sc_hd__buf_2
xbfine finex 0 0 drive drive fine sky130_fd_sc_hd__buf_2
xbtune tunex 0 0 drive drive tune sky130_fd_sc_hd__buf_2
xbpor porx 0 0 drive drive por_n sky130_fd_sc_hd__buf_2

xseq {port_list} vccd 0 {name}_gates

.control
set num_threads=1
save i(vvccd) vccd test trim_5
tran 1n {STOP} 0 5n uic
let supply = 0
let test_idle = 1
let test_busy = 0
let trim_idle = 0
meas tran supply avg v(vccd) from={WINDOWS['idle'][0]} to={WINDOWS['idle'][1]}
meas tran test_idle max v(test) from={WINDOWS['idle'][0]} to={WINDOWS['idle'][1]}
meas tran test_busy find v(test) at={STOP}
meas tran trim_idle min v(trim_5) from={WINDOWS['idle'][0]} to={WINDOWS['idle'][1]}
echo "supply_v = $&supply"
echo "test_idle_v = $&test_idle"
echo "test_busy_v = $&test_busy"
echo "trim_idle_v = $&trim_idle"
""" + "".join(f"""let i_{window} = 1
meas tran i_{window} avg i(vvccd) from={start} to={stop}
if i_{window} < 0
  let ua_{window} = -i_{window} * 1e6
  echo "vccd_{window}_ua = $&ua_{window}"
end
""" for window, (start, stop) in WINDOWS.items()) + """.endc
.end
"""


def filter_deck(bench):
    return f"{bench} deck of the filter\n{model.kit_includes()}{model.bench_body(bench)}"


def require(found, names, deck):
    missing = [name for name in names if name not in found]
    if missing:
        raise NetlistError(f"{deck}: no {', '.join(missing)} printed")
    return [found[name] for name in names]


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "seqpower"))
    folder.mkdir(parents=True, exist_ok=True)

    gates = read_gates(synthesise(folder))
    (folder / "sequencer_gates.spice").write_text(to_spice(gates, kit_pins()))
    print(f"cells = {len(gates[2])}")

    # the sequencer alone, then the filter's two power decks side by side
    output = model.simulate(folder, "seqpower", sequencer_deck(gates))
    found = model.figures(output)
    supply, test_idle, test_busy, trim_idle = require(
        found, ["supply_v", "test_idle_v", "test_busy_v", "trim_idle_v"], "seqpower")
    off, idle, busy = require(found, ["vccd_off_ua", "vccd_idle_ua", "vccd_busy_ua"], "seqpower")
    if test_idle > supply / 2 or test_busy < supply / 2:
        raise NetlistError("the gate-level sequencer did not start its self-test as the RTL does")
    # the default code 32 has its top bit set
    if trim_idle < supply / 2:
        raise NetlistError("the gate-level sequencer did not take the default trim code from por_n")

    model.simulate_together(folder, {"power": filter_deck("power"), "pdown": filter_deck("pdown")})
    power = model.figures((folder / "power.log").read_text())
    pdown = model.figures((folder / "pdown.log").read_text())
    (vdd_power,) = require(power, ["p_uw"], "power")
    (vdd_off,) = require(pdown, ["idd_ua"], "pdown")

    print(f"vccd_off_ua = {off:.6g}")
    print(f"vccd_idle_ua = {idle:.6g}")
    print(f"vccd_busy_ua = {busy:.6g}")
    print(f"vdd_power_uw = {vdd_power:.6g}")
    print(f"vdd_off_ua = {vdd_off:.6g}")
    print(f"total_power_uw = {vdd_power + idle * supply:.6g}")
    print(f"total_off_ua = {vdd_off + off:.6g}")
    return 0


def kit_pins():
    """Pin order of the kit cells that signoff's netlist brings in."""
    path = os.environ.get("SIGNOFF_NETLIST")
    if not path:
        raise NetlistError("SIGNOFF_NETLIST is not set")
    text = Path(path).read_text()
    # the netlist includes one file for each kit cell
    for include in re.findall(r"^\s*\.include\s+\"?([^\s\"]+)", text, re.M | re.I):
        included = Path(include)
        if not included.is_absolute():
            included = Path(path).parent / included
        if included.is_file():
            text += "\n" + included.read_text()
    return subckt_pins(text)


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (NetlistError, model.ModelError) as error:
        print(f"seqpower: {error}", file=sys.stderr)
        sys.exit(1)
