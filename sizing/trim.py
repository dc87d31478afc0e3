"""Trim banks of the node capacitors: binary-weighted MIM units on each side, switched at their grounded plate."""
import math
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import kit
import switches

BITS = 6
DEFAULT = 32
# one code step as a share of the node's capacitance at the default code, so that codes 0 and 63
# span 0.68 to 1.31 of it, beyond the RC spread of 0.757 to 1.366 at the crossings
STEP = 0.01

# on-resistance times unit capacitance at the worst corner, 1e-3 of a period at 2.6 MHz
TAU = 60e-12
SWITCH_DEVICE = "nfet_01v8"
SWITCH_LENGTH = 0.15
MIN_WIDTH = 0.42
MIM_DENSITY = 2e-15
MIM_EDGE = 0.15

# the outer bank serves n1 and n4, the inner bank n2 and n3
BANKS = {"trimouter": "n1", "triminner": "n2"}


def drain_capacitance(width=10.0):
    """Capacitance per um of an off switch's drain to vss at typical, junction and gate overlap."""
    junction = f"ad={width*0.29:.4g} as={width*0.29:.4g} pd={2*width+0.58:.4g} ps={2*width+0.58:.4g}"
    deck = kit.header("typical") + f"""
vd d 0 dc 0 ac 1
xdut d 0 0 0 sky130_fd_pr__{SWITCH_DEVICE} w={width} l={SWITCH_LENGTH} {junction}
.control
set num_threads=1
ac lin 1 2meg 2meg
let c = imag(-i(vd)) / (2 * pi * 2e6)
echo "$&c" > cd.txt
.endc
.end
"""
    return float(kit.run(deck, ["cd.txt"])["cd.txt"].split()[0]) / width


def resistance_width():
    """Worst on-resistance of a 1 um switch with its source at vss, times its width."""
    return max(switches.on_resistance(SWITCH_DEVICE, 1.0, SWITCH_LENGTH, corner, 0.0)
               for corner in switches.SWEEP_CORNERS)


def unit_for(step, drain):
    """Capacitance of a grounded unit whose on-off difference is step when its off switch adds drain in series."""
    return (step + math.sqrt(step * step + 4 * step * drain)) / 2


def bank(total, drain_per_um, ohm_um):
    """Units of one side of a bank: MIM side and switch width for bits 0 to 4; bit 5 repeats bit 4."""
    units = []
    for bit in range(BITS - 1):
        step = 2 * STEP * total * 2 ** bit
        width = MIN_WIDTH
        for _ in range(4):
            capacitance = unit_for(step, drain_per_um * width)
            width = max(MIN_WIDTH, math.ceil(ohm_um * capacitance / TAU * 100) / 100)
        capacitance = unit_for(step, drain_per_um * width)
        side = round(math.sqrt(capacitance / MIM_DENSITY) - MIM_EDGE, 2)
        units.append({"side": side, "w": width, "capacitance": capacitance, "residual": capacitance - step})
    return units


def residual(units):
    """Differential capacitance that a bank keeps at code 0, through its off switches."""
    per_side = sum(unit["residual"] for unit in units) + units[-1]["residual"]
    return per_side / 2


def names(bit):
    return [f"{bit}a", f"{bit}b"] if bit == BITS - 1 else [str(bit)]


def banks():
    import ladder
    totals = ladder.totals()
    drain, ohm_um = drain_capacitance(), resistance_width()
    return {cell: bank(totals[node], drain, ohm_um) for cell, node in BANKS.items()}


def sizes(found=None):
    result = {}
    for cell, units in (found or banks()).items():
        for bit in range(BITS):
            unit = units[min(bit, BITS - 2)]
            for name in names(bit):
                for side in "pn":
                    result[f"{cell}.xc{side}{name}"] = {"w": unit["side"], "l": unit["side"]}
                    result[f"{cell}.xs{side}{name}"] = {"w": unit["w"], "l": SWITCH_LENGTH}
    return result


if __name__ == "__main__":
    for cell, units in banks().items():
        print(cell, f"code-0 residual {residual(units) * 1e15:.1f} fF differential")
        for bit, unit in enumerate(units):
            print(f"  bit {bit}: mim {unit['side']} um ({unit['capacitance'] * 1e15:.1f} fF), switch w={unit['w']}"
                  + (f", bit {BITS - 1} repeats it" if bit == BITS - 2 else ""))
