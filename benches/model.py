"""Verilog-A model of the filter against the transistors, with its parameters from block runs."""
import math
import os
import re
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure

ROOT = Path(__file__).resolve().parents[1]
OSDI = ROOT / "build/model/filter.osdi"

NODES = {"n1": ("xdut.n1p", "xdut.n1n"), "n2": ("xdut.n2p", "xdut.n2n"),
         "n3": ("xdut.n3p", "xdut.n3n"), "n4": ("outp", "outn")}
MODE_DRIVES = {0: (0, 0), 1: (1, 0), 2: (1, 1)}
MODE_NODES = {0: ("n1", "n2", "n3", "n4"), 1: ("n1", "n2"), 2: ("n3", "n4")}
ELEMENTS = ("gin", "gt1", "g12", "g21", "g23", "g32", "g34", "g43", "gt4", "pf", "c1", "c2", "c3", "c4")
CELL_CARRIERS = {"n1": 4, "n2": 2, "n3": 2, "n4": 2}

# each node's integrating MIM element: the wires of its pair, and the subcircuit that holds it
MIM = "sky130_fd_pr__cap_mim_m3_1"
MIM_NETS = {"n1": ("n1p", "n1n"), "n2": ("n2p", "n2n"), "n3": ("n3p", "n3n"), "n4": ("outp", "outn")}
MIM_HOLDERS = {"n1": "core", "n2": "core", "n3": "filter", "n4": "filter"}

# the sweep over which node capacitance is read, and the frequency of a cell's lag
SWEEP = (100e3, 10e6)
LAG_FREQUENCY = 2e6

# model transient: kick at the sequencer's entry delay, frequency over the last eight periods
KICK_AT = 1e-6
KICK_WIDTH = 200e-9
MODEL_STOP = 14e-6
THRESHOLD = 0.05

# amplitudes over which the cells' large-signal curves are fitted, inside the DC sweep
FIT_AMPLITUDES = tuple(0.05 + 0.025 * index for index in range(15))

# trim code at which the benches characterise the nodes, and the codes that measure a bank's step
TRIM_DEFAULT = 32
TRIM_ENDS = (0, 63)

# only starts the model's oscillator, so the nominal value of the multiplexer's 2 um kick capacitors will do
KICK_CAPACITANCE = 10e-15

# selection to the end of each section's transistor deck
OSC_SPAN = (2e-6, 16e-6)


class ModelError(Exception):
    pass


def check_output(name, returncode, output):
    if returncode != 0:
        raise ModelError(f"ngspice failed in {name}")
    for line in output.splitlines():
        if re.match(r"^\s*error\b", line, re.I) or "simulation(s) aborted" in line.lower():
            raise ModelError(f"{name}: {line.strip()}")


def simulate(folder, name, text):
    """Run one deck in batch mode and return its output, failing on any ngspice error."""
    path = Path(folder) / f"{name}.sp"
    path.write_text(text)
    result = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True)
    output = result.stdout + result.stderr
    (Path(folder) / f"{name}.log").write_text(output)
    check_output(name, result.returncode, output)
    return output


def simulate_together(folder, decks):
    """Run several decks at once, one ngspice process each, and fail if any of them fails."""
    running = {}
    for name, text in decks.items():
        path = Path(folder) / f"{name}.sp"
        path.write_text(text)
        log = open(Path(folder) / f"{name}.log", "w")
        running[name] = (subprocess.Popen(["ngspice", "-b", path.name], cwd=folder, stdout=log,
                                          stderr=subprocess.STDOUT, text=True), log)
    for name, (process, log) in running.items():
        process.wait()
        log.close()
    for name, (process, _) in running.items():
        check_output(name, process.returncode, (Path(folder) / f"{name}.log").read_text())


def figures(output):
    """Values printed as name = number."""
    found = {}
    for line in output.splitlines():
        match = re.match(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+0-9.eE]+)\s*$", line)
        if match:
            try:
                found[match.group(1)] = float(match.group(2))
            except ValueError:
                pass
    return found


def supply():
    return float(os.environ.get("SIGNOFF_VDD", "1.8"))


def kit_includes():
    for variable in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if variable not in os.environ:
            raise ModelError(f"{variable} is not set")
    return f".include {os.environ['SIGNOFF_HEADER']}\n.include {os.environ['SIGNOFF_NETLIST']}\n"


def bench_body(name):
    """A testbench deck of benches/ without its title line, with $ROOT resolved."""
    path = ROOT / "benches" / f"{name}.sp"
    if not path.exists():
        raise ModelError(f"{path} is missing")
    lines = path.read_text().splitlines()
    return "\n".join(lines[1:]).replace("$ROOT", str(ROOT)) + "\n"


# integrating MIM elements

def logical_lines(text):
    """Netlist lines with continuations joined and comments dropped, in lower case."""
    lines = []
    for line in text.lower().splitlines():
        line = line.split("$")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+"):
            if not lines:
                raise ModelError("a netlist begins with a continuation line")
            lines[-1] += " " + line.lstrip()[1:]
        else:
            lines.append(line.strip())
    return lines


def subcircuit_lines(text, name):
    lines = logical_lines(text)
    starts = [index for index, line in enumerate(lines) if re.match(rf"\.subckt\s+{re.escape(name)}\s", line + " ")]
    if len(starts) != 1:
        raise ModelError(f"{len(starts)} definitions of subcircuit {name}")
    body = []
    for line in lines[starts[0] + 1:]:
        if line.startswith(".ends"):
            return body
        if line.startswith(".subckt"):
            raise ModelError(f"subcircuit {name} holds another definition")
        body.append(line)
    raise ModelError(f"subcircuit {name} has no .ends")


def mim_instances(text, holder, positive, negative):
    """The MIM capacitors of one node pair in a subcircuit, as (first, second, w, l, mult).

    A MIM counts when both its plates are on the pair or on vss and it touches the pair."""
    found = []
    for line in subcircuit_lines(text, holder):
        fields = line.split()
        if not fields[0].startswith("x") or MIM not in fields:
            continue
        position = fields.index(MIM)
        if position != 3:
            raise ModelError(f"unreadable MIM instance: {line}")
        plates = fields[1:3]
        values = {}
        for field in fields[4:]:
            key, equals, value = field.partition("=")
            if not equals:
                raise ModelError(f"unreadable MIM instance: {line}")
            values[key] = value
        if set(values) - {"w", "l", "mult", "m"} or not {"w", "l"} <= set(values):
            raise ModelError(f"MIM instance without plain w and l: {line}")
        try:
            width, length = float(values["w"]), float(values["l"])
            mult = float(values.get("mult", 1)) * float(values.get("m", 1))
        except ValueError:
            raise ModelError(f"MIM instance with a non-numeric size: {line}")
        if not all(plate in (positive, negative, "vss") for plate in plates):
            continue
        if not any(plate in (positive, negative) for plate in plates):
            continue
        if set(plates) == {positive} or set(plates) == {negative}:
            continue
        found.append((plates[0], plates[1], width, length, mult))
    return found


def netlist_text(holder):
    if holder == "core":
        if "SIGNOFF_NETLIST" not in os.environ:
            raise ModelError("SIGNOFF_NETLIST is not set")
        path = Path(os.environ["SIGNOFF_NETLIST"])
    else:
        path = ROOT / "top" / "filter.spice"
    if not path.exists():
        raise ModelError(f"{path} is missing")
    return path.read_text()


def mim_elements():
    """Each node's MIM instances, read from the netlists that the benches simulate."""
    texts = {holder: netlist_text(holder) for holder in set(MIM_HOLDERS.values())}
    elements = {}
    for node, (positive, negative) in MIM_NETS.items():
        elements[node] = mim_instances(texts[MIM_HOLDERS[node]], MIM_HOLDERS[node], positive, negative)
        if not elements[node]:
            raise ModelError(f"no MIM capacitor on {node} in {MIM_HOLDERS[node]}")
    return elements


def mim_deck(elements):
    """The MIM instances of every node alone, each pair driven differentially."""
    lines, runs = [], []
    for index, (node, instances) in enumerate(elements.items(), 1):
        positive, negative = MIM_NETS[node]
        wires = {positive: f"p{index}", negative: f"m{index}", "vss": "0"}
        for number, (first, second, width, length, mult) in enumerate(instances, 1):
            lines.append(f"xmim{index}_{number} {wires[first]} {wires[second]} {MIM} w={width:g} l={length:g} mult={mult:g}")
        lines += [f"vp{index} p{index} 0 dc {{vdd/2}} ac 0.5", f"vm{index} m{index} 0 dc {{vdd/2}} ac 0.5 180"]
        runs.append(f"let mim{index} = imag(-(vp{index}#branch - vm{index}#branch) / 2) / (2 * pi * {LAG_FREQUENCY:g})\n"
                    f"echo \"mim_{node} = $&mim{index}\"")
    return f"""differential capacitance of each node's MIM element alone
{kit_includes()}{chr(10).join(lines)}
.control
set num_threads=1
ac lin 1 {LAG_FREQUENCY:g} {LAG_FREQUENCY:g}
{chr(10).join(runs)}
.endc
.end
"""


def mim_capacitances(folder):
    """Differential capacitance of each node's MIM element at the corner, by node."""
    output = simulate(folder, "mim", mim_deck(mim_elements()))
    found = figures(output)
    values = {}
    for node in MIM_NETS:
        value = found.get(f"mim_{node}")
        if value is None or not value > 0:
            raise ModelError(f"the MIM bench gave no capacitance for {node}")
        values[node] = value
    return values


# block characterisation

def cell_deck(cell):
    return f"""small-signal and large-signal transfer of one {cell}
{kit_includes()}
.param ai=1 ao=0
vsup vdd 0 {{vdd}}
ven en 0 {{vdd}}
xbias vdd 0 en nbias vcm bias
ehold hold 0 vcm 0 1
vdm dm 0 dc 0 ac {{ai}}
einp inp hold dm 0 0.5
einn inn hold dm 0 -0.5
voutp outp hold dc 0 ac {{ao/2}}
voutn outn hold dc 0 ac {{-ao/2}}
xcell vdd 0 en inp inn outp outn nbias vcm {cell}
.control
set num_threads=1
set wr_singlescale
op
let vcmv = v(vcm)
echo "vcm = $&vcmv"
ac dec 10 10k 20meg
let gmre = real((i(voutp) - i(voutn)) / 2)
let gmim = imag((i(voutp) - i(voutn)) / 2)
let inre = real(-(einp#branch - einn#branch) / 2)
let inim = imag(-(einp#branch - einn#branch) / 2)
wrdata {cell}_gm.txt gmre gmim inre inim
alterparam ai=0
alterparam ao=1
reset
ac dec 10 10k 20meg
let gore = real(-(i(voutp) - i(voutn)) / 2)
let goim = imag(-(i(voutp) - i(voutn)) / 2)
wrdata {cell}_go.txt gore goim
dc vdm -0.5 0.5 0.01
let idiff = (i(voutp) - i(voutn)) / 2
wrdata {cell}_dc.txt idiff
.endc
.end
"""


def interpolate(xs, ys, x):
    if not xs[0] <= x <= xs[-1]:
        raise ModelError(f"{x:.4g} lies outside the sweep {xs[0]:.4g} to {xs[-1]:.4g}")
    for index in range(1, len(xs)):
        if xs[index] >= x:
            share = (x - xs[index - 1]) / (xs[index] - xs[index - 1])
            return ys[index - 1] + share * (ys[index] - ys[index - 1])
    return ys[-1]


def lag(frequencies, values, frequency):
    """Time constant of a first-order lag with the sweep's phase at frequency."""
    real = interpolate(frequencies, [value.real for value in values], frequency)
    imaginary = interpolate(frequencies, [value.imag for value in values], frequency)
    return max(0.0, -imaginary / real / (2 * math.pi * frequency))


def describing(function, amplitude, points=64):
    """First-harmonic transconductance of a static curve driven by a sine of the given amplitude."""
    angles = [2 * math.pi * (index + 0.5) / points for index in range(points)]
    return sum(function(amplitude * math.sin(angle)) * math.sin(angle) for angle in angles) * 2 / points / amplitude


def curve_describing(voltages, currents):
    """The swept curve's describing function at each fitted amplitude, by amplitude."""
    largest = min(-voltages[0], voltages[-1])
    if not largest >= FIT_AMPLITUDES[-1]:
        raise ModelError(f"the sweep reaches only {largest:.3g} V, short of {FIT_AMPLITUDES[-1]} V")
    if max(abs(current) for current in currents) <= 0:
        raise ModelError("the swept cell passes no current")
    return {amplitude: describing(lambda voltage: interpolate(voltages, currents, voltage), amplitude)
            for amplitude in FIT_AMPLITUDES}


def golden(error, low, high, steps=60):
    for _ in range(steps):
        first, second = low + (high - low) * 0.382, high - (high - low) * 0.382
        if error(first) < error(second):
            high = second
        else:
            low = first
    return (low + high) / 2


def pfota_curve(slope, limit, sharpness):
    def current(voltage):
        drive = slope * voltage / limit
        return limit * math.tanh(drive + sharpness * drive ** 3)
    return current


def fit_pfota(voltages, currents, slope):
    """Saturation current and sharpness of i = limit * tanh(u + sharpness * u^3), u = slope * v / limit,
    that best match the swept curve's describing function over the oscillation's amplitudes."""
    if slope <= 0:
        raise ModelError("the positive-feedback cell has no transconductance")
    targets = curve_describing(voltages, currents)
    largest = max(abs(current) for current in currents)

    def error(limit, sharpness):
        function = pfota_curve(slope, limit, sharpness)
        return sum((describing(function, amplitude) - target) ** 2 for amplitude, target in targets.items())

    def best_limit(sharpness):
        return golden(lambda limit: error(limit, sharpness), 0.3 * largest, 3 * largest, 40)

    sharpness = golden(lambda value: error(best_limit(value), value), 0.0, 1.0, 30)
    return best_limit(sharpness), sharpness


def fit_range(voltages, currents, slope):
    """Linear range of i = slope * range * tanh(v / range) that best matches the swept curve's
    describing function over the oscillation's amplitudes."""
    if slope <= 0:
        raise ModelError("the cell has no transconductance")
    targets = curve_describing(voltages, currents)

    def error(linear_range):
        return sum((describing(lambda voltage: slope * linear_range * math.tanh(voltage / linear_range), amplitude)
                    - target) ** 2 for amplitude, target in targets.items())

    return golden(error, 0.1, 10.0)


def characterise_cell(folder, cell):
    output = simulate(folder, f"cell_{cell}", cell_deck(cell))
    frequency, gm_re, gm_im, in_re, in_im = measure.read_columns(Path(folder) / f"{cell}_gm.txt", 5)
    go_frequency, go_re, _ = measure.read_columns(Path(folder) / f"{cell}_go.txt", 3)
    voltage, current = measure.read_columns(Path(folder) / f"{cell}_dc.txt", 2)
    transfer = [complex(re, im) for re, im in zip(gm_re, gm_im)]
    result = {
        "gm": gm_re[0],
        "go": go_re[0],
        "tau": lag(frequency, transfer, LAG_FREQUENCY),
        "cin": interpolate(frequency, in_im, LAG_FREQUENCY) / (2 * math.pi * LAG_FREQUENCY),
        "vcm": figures(output).get("vcm", float("nan")),
    }
    if not result["gm"] > 0 or math.isnan(result["vcm"]):
        raise ModelError(f"the {cell} bench gave no transconductance or no vcm")
    zero = interpolate(voltage, current, 0.0)
    result["curve"] = (voltage, [value - zero for value in current])
    return result


def admittance_deck(mode):
    test, sel = MODE_DRIVES[mode]
    holds = []
    for index, (positive, negative) in enumerate(NODES.values(), 1):
        holds += [f"chp{index} {positive} hp{index} 1m", f"vhp{index} hp{index} 0 dc 0 ac {{a{index}/2}}",
                  f"chn{index} {negative} hn{index} 1m", f"vhn{index} hn{index} 0 dc 0 ac {{-a{index}/2}}"]
    runs = []
    for code in (None,) + (TRIM_ENDS if mode == 0 else ()):
        if code is not None:
            runs.append(f"alterparam code={code}")
        for index, node in enumerate(NODES, 1):
            if node not in MODE_NODES[mode]:
                continue
            levels = "\n".join(f"alterparam a{other}={int(other == index)}" for other in range(1, 5))
            runs.append(f"""{levels}
reset
ac dec 40 {SWEEP[0]:g} {SWEEP[1]:g}
let yre = real(-(i(vhp{index}) - i(vhn{index})) / 2)
let yim = imag(-(i(vhp{index}) - i(vhn{index})) / 2)
wrdata {admittance_name(node, mode, code)} yre yim""")
    return f"""node admittance with the other nodes held, mode {mode}
{kit_includes()}.include {ROOT}/top/filter.spice
.include {ROOT}/benches/fixture.spice
.include {ROOT}/benches/code.spice
.include {ROOT}/benches/hold.spice
.include {ROOT}/benches/nodeset.spice
.param a1=0 a2=0 a3=0 a4=0
vsp sp 0 {{vdd/2}}
vsn sn 0 {{vdd/2}}
venx enx 0 {{vdd}}
vtestx testx 0 {{{test}*vdd}}
vselx selx 0 {{{sel}*vdd}}
vkickx kickx 0 0
vclkx clkx 0 0
{chr(10).join(holds)}
.control
set num_threads=1
set wr_singlescale
{chr(10).join(runs)}
.endc
.end
"""


def admittance_name(node, mode, code=None):
    return f"admittance_{node}_{mode}.txt" if code is None else f"admittance_{node}_{mode}_code{code}.txt"


def element_admittance(parameters, node, mode, frequency):
    """Admittance that the model's own elements put on a node with the other nodes held."""
    omega = 2 * math.pi * frequency
    cell = parameters["gm"] / (1 + 1j * omega * parameters["tau"])
    admittance = CELL_CARRIERS[node] * parameters["go"]
    if node in ("n1", "n4"):
        admittance += cell
    if (mode, node) in ((1, "n1"), (2, "n4")):
        admittance += parameters["gopf"] - parameters["gpf"] / (1 + 1j * omega * parameters["taupf"])
    return admittance


def node_capacitance(folder, parameters, node, mode, frequency, code=None):
    """Capacitance left on a node once the model's own elements are taken from its admittance."""
    frequencies, real, imaginary = measure.read_columns(Path(folder) / admittance_name(node, mode, code), 3)
    measured = complex(interpolate(frequencies, real, frequency), interpolate(frequencies, imaginary, frequency))
    residual = measured - element_admittance(parameters, node, mode, frequency)
    capacitance = residual.imag / (2 * math.pi * frequency)
    if capacitance <= 0:
        raise ModelError(f"{node} in mode {mode} is not capacitive at {frequency:.4g} Hz")
    return capacitance, measured.real, element_admittance(parameters, node, mode, frequency).real


def predicted_cutoff(parameters):
    """Cutoff of the lossless prototype that the node values make."""
    return parameters["gm"] / (2 * math.pi) * (0.7654 * 1.8478 * 1.8478 * 0.7654
                                              / (parameters["c1"] * parameters["c2"] * parameters["c3"] * parameters["c4"])) ** 0.25


def predicted_oscillation(parameters, section):
    first, second = ("c1t", "c2t") if section == 1 else ("c3t", "c4t")
    return parameters["gm"] / (2 * math.pi * math.sqrt(parameters[first] * parameters[second]))


def characterise(folder):
    """Model parameters at the corner in the environment, by name."""
    folder = Path(folder)
    ota = characterise_cell(folder, "ota")
    pfota = characterise_cell(folder, "pfota")
    limit, sharpness = fit_pfota(*pfota["curve"], pfota["gm"])
    parameters = {
        "vcm": ota["vcm"], "gm": ota["gm"], "go": ota["go"], "tau": ota["tau"], "cin": 2 * ota["cin"],
        "vota": fit_range(*ota["curve"], ota["gm"]),
        "gpf": pfota["gm"], "ipf": limit, "kpf": sharpness, "gopf": pfota["go"],
        "taupf": pfota["tau"], "ckick": KICK_CAPACITANCE,
        "croute": ota["cin"], "vroute": supply() / 2,
    }

    for mode in MODE_DRIVES:
        simulate(folder, f"admittance_{mode}", admittance_deck(mode))

    # read each node at the frequency that it works at, which the previous pass estimates
    design = {"c1": 1.6e-12, "c2": 3.87e-12, "c3": 3.87e-12, "c4": 1.6e-12}
    parameters.update(design)
    parameters.update({f"{name}t": value for name, value in design.items()})
    for _ in range(3):
        for (node, mode), (name, frequency) in working_points(parameters).items():
            parameters[name] = node_capacitance(folder, parameters, node, mode, frequency)[0]

    # one code step of each bank from the ends of the code, and the units that the default code switches in,
    # which belong to the node's integrating element as much as its fixed units do
    mims = mim_capacitances(folder)
    low, high = TRIM_ENDS
    parameters["trimdef"] = TRIM_DEFAULT
    for (node, mode), (name, frequency) in working_points(parameters).items():
        if mode != 0:
            continue
        index = name[1:]
        ends = [node_capacitance(folder, parameters, node, 0, frequency, code)[0] for code in TRIM_ENDS]
        parameters[f"ct{index}"] = (ends[1] - ends[0]) / (high - low)
        parameters[f"cm{index}"] = mims[node] + parameters[name] - ends[0]
        if not parameters[f"ct{index}"] > 0:
            raise ModelError(f"the trim bank of {node} adds no capacitance from code {low} to {high}")
    return parameters


def working_points(parameters):
    """Parameter name and working frequency of each node in normal mode and in its own test mode."""
    cutoff = predicted_cutoff(parameters)
    oscillations = {1: predicted_oscillation(parameters, 1), 2: predicted_oscillation(parameters, 2)}
    points = {}
    for index, node in enumerate(NODES, 1):
        mode = 1 if index <= 2 else 2
        points[(node, 0)] = (f"c{index}", cutoff)
        points[(node, mode)] = (f"c{index}t", oscillations[mode])
    return points


def node_losses(folder, parameters):
    """Measured against modelled conductance of each node at its working point."""
    return {key: node_capacitance(folder, parameters, *key, frequency)[1:]
            for key, (_, frequency) in working_points(parameters).items()}


# model

CARD_ORDER = ("vcm", "gm", "go", "tau", "cin", "vota", "c1", "c2", "c3", "c4", "c1t", "c2t", "c3t", "c4t",
              "cm1", "cm2", "cm3", "cm4", "gpf", "ipf", "kpf", "gopf", "taupf", "ckick", "croute", "vroute",
              "trimdef", "ct1", "ct2", "ct3", "ct4")


def model_card(name, parameters, mode, deviations=None):
    """The .model line of the filter model in one mode, with deviation factors by element."""
    if mode not in MODE_DRIVES:
        raise ModelError(f"mode {mode} is not 0, 1 or 2")
    fields = [f".model {name} filter mode={mode}"]
    for key in CARD_ORDER:
        if key not in parameters:
            raise ModelError(f"parameter {key} is missing")
        fields.append(f"{key}={parameters[key]:.6g}")
    for element, factor in (deviations or {}).items():
        if element not in ELEMENTS:
            raise ModelError(f"no element {element} in the model")
        fields.append(f"dev_{element}={factor:.6g}")
    return "\n+ ".join([" ".join(fields[:3])] + [" ".join(fields[index:index + 6]) for index in range(3, len(fields), 6)])


def trim_source(parameters, code=None):
    return f"vtrim trim 0 {parameters['trimdef'] if code is None else code:g}"


def model_ac_deck(parameters, code=None, record="model_ac.txt"):
    return f"""model ac response in normal mode
{model_card("fmodel", parameters, 0)}
vsp sp 0 dc {parameters["vcm"]:.6g} ac 0.5
vsn sn 0 dc {parameters["vcm"]:.6g} ac 0.5 180
rsp sp inp 2k
rsn sn inn 2k
vkick kick 0 0
vroute route 0 0
{trim_source(parameters, code)}
nfilt inp inn outp outn sensep sensen kick 0 route trim fmodel
.control
pre_osdi {OSDI}
set num_threads=1
set wr_singlescale
ac dec 40 10k 20meg
let gain = db(v(outp) - v(outn))
wrdata {record} gain
let g0 = -1000
let f3 = -1
meas ac g0 find gain at=10k
let target = g0 - 3
meas ac f3 when gain=target fall=1
if f3 > 0
  echo "f3 = $&f3"
end
.endc
.end
"""


def model_oscillation_deck(parameters, mode, deviations, record, route=False, code=None):
    vdd = supply()
    return f"""model oscillation in mode {mode}{" with route" if route else ""}
{model_card("fmodel", parameters, mode, deviations)}
vsp inp 0 {parameters["vcm"]:.6g}
vsn inn 0 {parameters["vcm"]:.6g}
vkick kick 0 pwl(0 0 {KICK_AT:g} 0 {KICK_AT + 1e-9:g} {vdd:g} {KICK_AT + KICK_WIDTH:g} {vdd:g} {KICK_AT + KICK_WIDTH + 1e-9:g} 0)
vroute route 0 {vdd if route else 0:g}
{trim_source(parameters, code)}
nfilt inp inn outp outn sensep sensen kick 0 route trim fmodel
.control
pre_osdi {OSDI}
set num_threads=1
set wr_singlescale
tran 2n {MODEL_STOP:g} 0 5n
wrdata {record} v(sensep) v(sensen)
.endc
.end
"""


def model_cutoff(folder, parameters, code=None, name="model_ac"):
    output = simulate(folder, name, model_ac_deck(parameters, code, f"{name}.txt"))
    found = figures(output)
    if "f3" not in found:
        raise ModelError("the model's ac response has no -3 dB point")
    # the datasheet plots this record, so it must read back as frequency and gain
    measure.read_columns(Path(folder) / f"{name}.txt", 2)
    return found["f3"]


def model_record(folder, parameters, mode, deviations=None, name=None, route=False, code=None):
    """Time and differential sense voltage of the model in one test mode."""
    name = name or f"model_osc_s{mode}"
    simulate(folder, name, model_oscillation_deck(parameters, mode, deviations, f"{name}.txt", route, code))
    time, positive, negative = measure.read_columns(Path(folder) / f"{name}.txt", 3)
    return time, [p - n for p, n in zip(positive, negative)]


def model_oscillation(folder, parameters, mode, deviations=None, name=None, route=False, code=None):
    """Start after selection, frequency and amplitude of the model in one test mode.

    Raises measure.MeasureError when the section does not oscillate."""
    time, differential = model_record(folder, parameters, mode, deviations, name, route, code)
    return measure.oscillation(time, differential, 0.0, MODEL_STOP, THRESHOLD)


# transistors

def transistor_cutoff(folder):
    output = simulate(folder, "ac", f"ac response in normal mode\n{kit_includes()}{bench_body('ac')}")
    found = figures(output)
    if "f3db_mhz" not in found:
        raise ModelError("the transistor ac response has no -3 dB point")
    return found["f3db_mhz"] * 1e6


def section_decks(body):
    """The osc testbench split into one 16 us deck per section, so that the two run side by side.

    Section 1 keeps the testbench's own stimulus up to the change of section. Section 2 has sel
    high from the start, so that test mode enters it at 2 us and the first kick reaches n4."""
    decks = {}
    for section in (1, 2):
        text, changes = re.subn(r"^tran 2n 30u 0 5n$", "tran 2n 16u 0 5n", body, flags=re.M)
        text, files = re.subn(r"\bwrdata osc(\w*)\.txt", rf"wrdata osc_s{section}\1.txt", text)
        if section == 2:
            text, selects = re.subn(r"^vselx selx 0 .*$", "vselx selx 0 {vdd}", text, flags=re.M)
            changes += selects - 1
        if changes != 1 or files < 1:
            raise ModelError("benches/osc.sp no longer has the transient and records that the model bench splits")
        decks[section] = f"oscillation of section {section}\n{kit_includes()}{text}"
    return decks


def transistor_oscillation(folder):
    decks = section_decks(bench_body("osc"))
    simulate_together(folder, {f"osc_s{section}": text for section, text in decks.items()})
    sections = []
    for section in decks:
        time, positive, negative = measure.read_columns(Path(folder) / f"osc_s{section}.txt", 3)
        differential = [p - n for p, n in zip(positive, negative)]
        sections.append(measure.oscillation(time, differential, *OSC_SPAN, THRESHOLD))
    return sections


def error_pct(transistor, model):
    return (transistor - model) / model * 100


def main(arguments):
    if arguments:
        raise ModelError("usage: model.py")
    if not OSDI.exists():
        raise ModelError(f"{OSDI} is missing (make model)")
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    parameters = characterise(folder)
    losses = node_losses(folder, parameters)
    for key in CARD_ORDER:
        print(f"param_{key} = {parameters[key]:.6g}")
    for index, node in enumerate(NODES, 1):
        print(f"mim_share_{node}_pct = {parameters[f'cm{index}'] / parameters[f'c{index}'] * 100:.2f}")
        print(f"mim_share_{node}_test_pct = {parameters[f'cm{index}'] / parameters[f'c{index}t'] * 100:.2f}")
    for (node, mode), (measured, model) in losses.items():
        print(f"loss_{node}_m{mode}_us = {measured * 1e6:.4f}")
        print(f"loss_{node}_m{mode}_model_us = {model * 1e6:.4f}")
    (folder / "model_card.spice").write_text(model_card("fmodel", parameters, 0) + "\n")

    fc_model = model_cutoff(folder, parameters)
    sections_model = [model_oscillation(folder, parameters, mode) for mode in (1, 2)]
    fc = transistor_cutoff(folder)
    sections = transistor_oscillation(folder)

    print(f"fc_model_mhz = {fc_model * 1e-6:.5f}")
    print(f"fc_mhz = {fc * 1e-6:.5f}")
    print(f"fc_err_pct = {error_pct(fc, fc_model):.3f}")
    for section, ((_, f_model, a_model), (start, f_tran, a_tran)) in enumerate(zip(sections_model, sections), 1):
        print(f"s{section}_model_mhz = {f_model * 1e-6:.5f}")
        print(f"s{section}_mhz = {f_tran * 1e-6:.5f}")
        print(f"s{section}_model_amp_mv = {a_model * 1e3:.2f}")
        print(f"s{section}_amp_mv = {a_tran * 1e3:.2f}")
        print(f"s{section}_ferr_pct = {error_pct(f_tran, f_model):.3f}")
        print(f"s{section}_aerr_pct = {error_pct(a_tran, a_model):.3f}")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except (ModelError, measure.MeasureError) as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
