"""Positive-feedback transconductor sizes from gm/ID tables at typical."""
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import gmid

UNIT_GM = 25e-6
NODE_LOSS = 27e-6
LOSS_FACTOR = 1.45
SIDE_CURRENT = 5e-6
PAIR_LENGTH = 1.0
LOAD_LENGTH = 2.0
LOAD_GM_ID = 10.0
SENSE_CURRENT = 2.5e-6
# low gm/id, so that the cells' own common-mode loops still lead on the node the pfota drives
SENSE_GM_ID = 8.0
SENSE_LENGTH = 4.0


def width(device, length, gm_id, current, vds=0.45):
    row = gmid.lookup(gmid.sweep(device, length, "typical", vds), gm_id)
    return round(current / row[1] * 4) / 4


def sizes():
    g_ext = LOSS_FACTOR * NODE_LOSS
    pair_gm_id = 2 * g_ext / SIDE_CURRENT
    pair = {"w": width("nfet_01v8_lvt", PAIR_LENGTH, pair_gm_id, SIDE_CURRENT), "l": PAIR_LENGTH}
    load = {"w": width("pfet_01v8", LOAD_LENGTH, LOAD_GM_ID, SIDE_CURRENT), "l": LOAD_LENGTH}
    sense = {"w": width("nfet_01v8_lvt", SENSE_LENGTH, SENSE_GM_ID, SENSE_CURRENT), "l": SENSE_LENGTH}
    result = {"xinp": pair, "xinn": pair, "xldp": load, "xldn": load, "xldd": load}
    for name in ("xcsp", "xcrp", "xcsn", "xcrn"):
        result[name] = sense
    return result


if __name__ == "__main__":
    print(f"g_ext {LOSS_FACTOR * NODE_LOSS * 1e6:.1f} uS, pair gm/id {2 * LOSS_FACTOR * NODE_LOSS / SIDE_CURRENT:.1f}")
    for name, size in sizes().items():
        print(name, size)
