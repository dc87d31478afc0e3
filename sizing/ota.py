"""Sizing of the unit transconductor from the kit's gm/ID tables."""
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import gmid
import kit

GM = 25e-6
PAIR_CURRENT = 10e-6
PAIR_LENGTH = 2.0
PAIR_GM_ID = 16.5
PAIR_MIN_AREA = 24.0
HD3_GM_ID_LIMIT = 21.0

TAIL_UNIT = {"w": 10.0, "l": 4.0}

LOAD_GM_ID = 8.0
LOAD_MIN_AREA = 45.0
LOAD_LENGTHS = (2.0, 2.5, 3.0, 3.5, 4.0, 5.0, 6.0)
LOAD_UNITS = 4

SENSE = {"w": 4.0, "l": 1.0}
# sense degeneration near 4 over gm, with the reference side 10% lower for the diodes' larger drain voltage
SENSE_RESISTOR = {"w": 0.35, "l": 100.0}
REFERENCE_RESISTOR = {"w": 0.35, "l": 90.0}
COMPENSATION_SIDE = 8.0
RESISTOR_WIDTH = 1.0
RESISTOR_PIECES = 2
SWITCH = {"w": 0.42, "l": 0.15}
PASS = {"w": 2.0, "l": 0.15}
# pmos that sit off with most of the supply across them while enabled
INVERTER_P = {"w": 0.84, "l": 0.5}
OFF_P = {"w": 0.42, "l": 0.5}


def pair():
    """Width of each input device, with gm at typical and gm/ID at slow_cold."""
    typical = gmid.sweep("nfet_01v8_lvt", PAIR_LENGTH, "typical", vds=0.5, vsb=0.3)
    row = gmid.lookup(typical, PAIR_GM_ID)
    width = max(PAIR_CURRENT / row[1], PAIR_MIN_AREA / PAIR_LENGTH)
    width = round(width * 2) / 2
    density = PAIR_CURRENT / width
    slow = gmid.sweep("nfet_01v8_lvt", PAIR_LENGTH, "slow_cold", vds=0.5, vsb=0.2)
    gm_id_slow = interpolate(slow, density)
    if gm_id_slow > HD3_GM_ID_LIMIT:
        raise ValueError(f"pair gm/ID {gm_id_slow:.1f} at slow_cold exceeds {HD3_GM_ID_LIMIT}")
    gm = interpolate(typical, density) * PAIR_CURRENT
    return width, gm, gm_id_slow, body_ratio(density)


def body_ratio(density, vsb=0.3, step=0.04):
    """gmb/gm of the pair, from two tables a small source step apart."""
    near = gmid.sweep("nfet_01v8_lvt", PAIR_LENGTH, "typical", vds=0.5, vsb=vsb - step / 2)
    far = gmid.sweep("nfet_01v8_lvt", PAIR_LENGTH, "typical", vds=0.5, vsb=vsb + step / 2)
    row = min(near, key=lambda item: abs(item[1] - density))
    other = min(far, key=lambda item: abs(item[0] - row[0]))
    gmb = (row[1] - other[1]) / step
    return gmb / (row[2] * row[1])


def interpolate(rows, density):
    """gm/ID at a current density, on the strong side of the table."""
    rows = sorted((row for row in rows if row[0] > 0.2), key=lambda row: row[1])
    for low, high in zip(rows, rows[1:]):
        if low[1] <= density <= high[1]:
            share = (density - low[1]) / (high[1] - low[1])
            return low[2] + share * (high[2] - low[2])
    raise ValueError(f"current density {density:.3g} A/um outside the table")


def load():
    """Shortest PMOS length whose load at LOAD_GM_ID reaches the offset area."""
    for length in LOAD_LENGTHS:
        row = gmid.lookup(gmid.sweep("pfet_01v8", length, "typical", vds=0.9), LOAD_GM_ID)
        width = PAIR_CURRENT / row[1]
        if width * length >= LOAD_MIN_AREA:
            unit = round(width / LOAD_UNITS * 20) / 20
            return unit, length
    raise ValueError("no load length reaches the offset area")


def resistance(length, corner="typical"):
    """Resistance of one res_high_po piece, from an operating point."""
    deck = kit.header(corner) + f"""
v1 a 0 1
x1 a 0 0 sky130_fd_pr__res_high_po w={RESISTOR_WIDTH} l={length}
.control
op
echo "current = $&v1#branch" > out.txt
.endc
.end
"""
    text = kit.run(deck, ["out.txt"])["out.txt"]
    return -1.0 / float(text.split("=")[1])


def degeneration(gm, body):
    """Piece length so that 1/Gm = 2/gm + R (1 + gmb/gm)."""
    target = (1.0 / GM - 2.0 / gm) / (1.0 + body) / RESISTOR_PIECES
    length = 40.0
    for _ in range(6):
        length *= target / resistance(length)
    return round(length * 10) / 10, target * RESISTOR_PIECES


def sizes():
    width, gm, _, body = pair()
    unit, length = load()
    piece, _ = degeneration(gm, body)
    result = {}
    for name in ("xm1", "xm2"):
        result[name] = {"w": width, "l": PAIR_LENGTH}
    for name in ("xt1a", "xt1b", "xt2a", "xt2b", "xt3"):
        result[name] = dict(TAIL_UNIT)
    for name in ("xr1", "xr2"):
        result[name] = {"w": RESISTOR_WIDTH, "l": piece}
    loads = ["xp1a", "xp1b", "xp1c", "xp2a", "xp2b", "xp2c", "xp3", "xp4", "xp5", "xp6"]
    for name in loads:
        result[name] = {"w": unit, "l": length}
    for name in ("xs1", "xs2", "xs3", "xs4"):
        result[name] = dict(SENSE)
    for name in ("xrs1", "xrs2"):
        result[name] = dict(SENSE_RESISTOR)
    for name in ("xrs3", "xrs4"):
        result[name] = dict(REFERENCE_RESISTOR)
    for name in ("xc1", "xc2"):
        result[name] = {"w": COMPENSATION_SIDE, "l": COMPENSATION_SIDE}
    for name in ("xen1", "xen3", "xoff3", "xoff4"):
        result[name] = dict(SWITCH)
    for name in ("xoff1", "xoff2"):
        result[name] = dict(OFF_P)
    result["xen2"] = dict(INVERTER_P)
    result["xen4"] = dict(PASS)
    return result


def main():
    width, gm, gm_id_slow, body = pair()
    unit, length = load()
    piece, total = degeneration(gm, body)
    print(f"pair: w = {width} um, l = {PAIR_LENGTH} um, gm = {gm * 1e6:.1f} uS at typical, "
          f"gm/ID = {gm_id_slow:.1f} at slow_cold, gmb/gm = {body:.3f}")
    print(f"load: {LOAD_UNITS} units of w = {unit} um, l = {length} um per side "
          f"({LOAD_UNITS * unit * length:.1f} um2)")
    print(f"degeneration: {total / 1e3:.2f} kOhm as {RESISTOR_PIECES} pieces of "
          f"w = {RESISTOR_WIDTH} um, l = {piece} um")
    for name, size in sizes().items():
        print(f"{name:6s} w = {size['w']:6.2f} l = {size['l']:6.2f}")


if __name__ == "__main__":
    main()
