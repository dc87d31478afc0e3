"""Comparator preamplifier sizes from gm/ID tables at typical."""
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from bias import high_po_length
from pfota import width

SIDE_CURRENT = 2.5e-6
PAIR_LENGTH = 1.0
PAIR_GM_ID = 16.0
# each pair stays linear up to its side current times the degeneration, which must pass code 31
# at the top corner (about 400 mV); the preamplifier's gain is then about 0.2
LINEAR_RANGE = 0.4
DEGENERATION_W = 0.35
LOAD_LENGTH = 1.0
# a low load gm/id keeps a load impedance that soaks up the latch kick
LOAD_GM_ID = 10.0
# lvt loads hold the latch's input common mode near 0.9 V at slow_cold, where regular ones sit at 0.45 V
LOAD_DEVICE = "pfet_01v8_lvt"
HALF_TAIL = {"w": 5.0, "l": 4.0}
ENABLE = {"w": 8.0, "l": 0.15}


def sizes():
    pair = {"w": width("nfet_01v8_lvt", PAIR_LENGTH, PAIR_GM_ID, SIDE_CURRENT), "l": PAIR_LENGTH}
    # each load carries one side of both pairs
    load = {"w": width(LOAD_DEVICE, LOAD_LENGTH, LOAD_GM_ID, 2 * SIDE_CURRENT, vds=0.8), "l": LOAD_LENGTH}
    degeneration = {"w": DEGENERATION_W, "l": high_po_length(LINEAR_RANGE / SIDE_CURRENT, DEGENERATION_W)}
    result = {"xldp": load, "xldn": dict(load), "xen": dict(ENABLE),
              "xrs": degeneration, "xrt": dict(degeneration)}
    for name in ("xinp", "xinn", "xthp", "xthn"):
        result[name] = dict(pair)
    for name in ("xtaila", "xtailb", "xtailc", "xtaild"):
        result[name] = dict(HALF_TAIL)
    return result


if __name__ == "__main__":
    for name, size in sizes().items():
        print(name, size)
