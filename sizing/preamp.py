"""Comparator preamplifier sizes from gm/ID tables at typical."""
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from pfota import width

SIDE_CURRENT = 2.5e-6
PAIR_LENGTH = 1.0
PAIR_GM_ID = 16.0
LOAD_LENGTH = 1.0
# a low load gm/id keeps a gain of about 1.6 and a load impedance that soaks up the latch kick
LOAD_GM_ID = 10.0
# lvt loads hold the latch's input common mode near 0.9 V at slow_cold, where regular ones sit at 0.45 V
LOAD_DEVICE = "pfet_01v8_lvt"
TAIL_UNIT = {"w": 10.0, "l": 4.0}
ENABLE = {"w": 4.0, "l": 0.15}


def sizes():
    pair = {"w": width("nfet_01v8_lvt", PAIR_LENGTH, PAIR_GM_ID, SIDE_CURRENT), "l": PAIR_LENGTH}
    load = {"w": width(LOAD_DEVICE, LOAD_LENGTH, LOAD_GM_ID, SIDE_CURRENT, vds=0.8), "l": LOAD_LENGTH}
    return {"xinp": pair, "xinn": dict(pair), "xldp": load, "xldn": dict(load),
            "xtail": dict(TAIL_UNIT), "xen": dict(ENABLE)}


if __name__ == "__main__":
    for name, size in sizes().items():
        print(name, size)
