"""Node capacitors of the leapfrog ladder from the Butterworth prototype."""
import math
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import trim
from ota import COMPENSATION_SIDE

UNIT_GM = 25e-6
# a 1.90 MHz centre at typical, raised by the ratio that the ac testbench measured against this model
DESIGN_CUTOFF = 1.90e6 * 1.90 / 1.858
PROTOTYPE = {"n1": 0.7654, "n2": 1.8478, "n3": 1.8478, "n4": 0.7654}
MIM_DENSITY = 2e-15
MIM_EDGE = 0.15
# the floating units are only the fixed part of a node, so their edge term moves the cutoff by about 0.1%
MINIMUM_SIDE = 5.0

# differential share of each cell port (schematic ac runs of the ota at typical):
# an output carries its compensation pair in series plus about 20 fF, an input 38 fF
CELL_OUTPUT = 20e-15 + MIM_DENSITY * (COMPENSATION_SIDE + MIM_EDGE) ** 2 / 2
CELL_INPUT = 38e-15
ADC_LOAD = 125e-15
OUTPUTS = {"n1": 4, "n2": 2, "n3": 2, "n4": 2}
INPUTS = {"n1": 2, "n2": 2, "n3": 2, "n4": 2}
# switches and kick capacitors, recentred from the ac testbench
OTHER = {"n1": 20e-15, "n2": 15e-15, "n3": 15e-15, "n4": 20e-15}
# differential share of the wiring (between the rails plus half of each rail to ground) in the
# extracted core, with the vss shields beside every filter track; section 2 is drawn alike, so n3
# takes n2's and n4 takes n1's
WIRING = {"n1": 358e-15, "n2": 358e-15, "n3": 358e-15, "n4": 358e-15}
# what the model testbench read on each node at typical beyond this estimate, with the trim banks drawn
# and section 2's wire estimates taken from the new extraction; it centres the cutoff between the slow and fast corners
EXCESS = {"n1": -4.9e-15, "n2": 46.3e-15, "n3": 24.3e-15, "n4": -28.3e-15}

# no grounded fixed units: the cells' compensation holds every common-mode loop at trim code 0, and the
# trim banks ground 1 to 2.4 pF a side at the default code, which slowed the wake-up by 0.4 us beside them
GROUNDED_SIDE = 20.0
GROUNDED_UNITS = {"n1": 0, "n2": 0, "n3": 0, "n4": 0}
# two anti-parallel units, so that neither side carries the bottom plate
FLOATING_UNITS = 2
# fixed part: what is left at trim code 0
FIXED_SHARE = 1 - trim.DEFAULT * trim.STEP
BANK = {"n1": "trimouter", "n2": "triminner", "n3": "triminner", "n4": "trimouter"}


def mim(side):
    return MIM_DENSITY * (side + MIM_EDGE) ** 2 if side else 0.0


def side_for(capacitance):
    return math.sqrt(capacitance / MIM_DENSITY) - MIM_EDGE


def parasitic(node):
    extra = ADC_LOAD if node == "n4" else 0.0
    return OUTPUTS[node] * CELL_OUTPUT + INPUTS[node] * CELL_INPUT + OTHER[node] + WIRING[node] + EXCESS[node] + extra


def totals():
    """Differential capacitance of each node at the default trim code."""
    return {node: prototype * UNIT_GM / (2 * math.pi * DESIGN_CUTOFF) for node, prototype in PROTOTYPE.items()}


def node_values(banks=None):
    banks = banks or trim.banks()
    values = {}
    for node, total in totals().items():
        residual = trim.residual(banks[BANK[node]])
        floating = total * FIXED_SHARE - GROUNDED_UNITS[node] * mim(GROUNDED_SIDE) / 2 - parasitic(node) - residual
        side = side_for(floating / FLOATING_UNITS)
        if side < MINIMUM_SIDE:
            raise ValueError(f"{node}: floating unit of {side:.1f} um is under {MINIMUM_SIDE} um")
        values[node] = {"total": total, "parasitic": parasitic(node), "residual": residual,
                        "grounded_units": GROUNDED_UNITS[node], "floating_side": round(side, 2),
                        "floating_units": FLOATING_UNITS}
    return values


def sizes(banks=None):
    result = {}
    for node, value in node_values(banks).items():
        for unit in range(value["grounded_units"]):
            for side in "pn":
                result[f"xcg{node}{side}_{unit + 1}"] = {"w": GROUNDED_SIDE, "l": GROUNDED_SIDE}
        for unit in range(value["floating_units"]):
            result[f"xcf{node}_{unit + 1}"] = {"w": value["floating_side"], "l": value["floating_side"]}
    return result


if __name__ == "__main__":
    for node, value in node_values().items():
        print(node, f"total {value['total'] * 1e12:.3f} pF, parasitic {value['parasitic'] * 1e12:.3f} pF,",
              f"trim residual {value['residual'] * 1e15:.1f} fF, {value['grounded_units']} grounded a side,",
              f"{value['floating_units']} floating of {value['floating_side']} um")
