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

# lvt loads and diodes, since a regular diode takes about 1.4 V at sf and -40 C and leaves the sense
# devices below saturation. gm/ID 7 keeps the unit near 3.9/3 um and takes back part of lvt's larger
# threshold mismatch (about 1.9 times the regular device's).
LOAD_DEVICE = "pfet_01v8_lvt"
LOAD_GM_ID = 7.0
LOAD_MIN_AREA = 45.0
LOAD_LENGTHS = (2.0, 2.5, 3.0, 3.5, 4.0, 5.0, 6.0)
LOAD_UNITS = 4

SENSE = {"w": 4.0, "l": 1.0}
SENSE_SHARE = 4
SENSE_MIN_HEADROOM = 0.1
HEADROOM_CORNERS = ("typical", "slow_cold", "fast_hot", "sf_cold_rc_high")
# sense degeneration near 4 over gm, with the reference side 5% lower to centre the settled output
# common mode between slow_cold and fast_hot in the wake testbench
SENSE_RESISTOR = {"w": 0.35, "l": 100.0}
REFERENCE_RESISTOR = {"w": 0.35, "l": 95.0}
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
    return at_density(rows, density)[2]


def at_density(rows, density):
    """Table row interpolated at a current density, on the strong side of the table."""
    rows = sorted((row for row in rows if row[0] > 0.2), key=lambda row: row[1])
    for low, high in zip(rows, rows[1:]):
        if low[1] <= density <= high[1]:
            share = (density - low[1]) / (high[1] - low[1])
            return [a + share * (b - a) for a, b in zip(low, high)]
    raise ValueError(f"current density {density:.3g} A/um outside the table")


def load():
    """Shortest PMOS length whose load at LOAD_GM_ID reaches the offset area."""
    for length in LOAD_LENGTHS:
        row = gmid.lookup(gmid.sweep(LOAD_DEVICE, length, "typical", vds=0.9), LOAD_GM_ID)
        width = PAIR_CURRENT / row[1]
        if width * length >= LOAD_MIN_AREA:
            unit = round(width / LOAD_UNITS * 20) / 20
            return unit, length
    raise ValueError("no load length reaches the offset area")


def diode_voltage(device, unit, length, corner):
    """Source-gate voltage of one load unit as a diode, carrying its quarter of a side's current."""
    density = PAIR_CURRENT / LOAD_UNITS / unit
    voltage = 0.9
    for _ in range(3):
        voltage = at_density(gmid.sweep(device, length, corner, vds=voltage), density)[0]
    return voltage


def sense_headroom(device, unit, length, corner):
    """Drain-source voltage less saturation voltage of a sense device at rest, with its gate at vcm.

    Its drain sits one diode below vdd and its source one gate-source voltage below vcm."""
    vdd = kit.CORNERS[corner]["vdd"]
    current = PAIR_CURRENT / 2 / SENSE_SHARE
    rows = gmid.sweep("nfet_01v8_lvt", SENSE["l"], corner, vds=0.5, vsb=0.3)
    sense = at_density(rows, current / SENSE["w"])
    drain = vdd - diode_voltage(device, unit, length, corner)
    source = vdd / 2 - sense[0]
    return drain - source - sense[6]


def headroom(unit, length):
    """Sense headroom at each corner with the chosen loads; refuses a corner below the minimum."""
    result = {corner: sense_headroom(LOAD_DEVICE, unit, length, corner) for corner in HEADROOM_CORNERS}
    for corner, value in result.items():
        if value < SENSE_MIN_HEADROOM:
            raise ValueError(f"sense headroom {value * 1e3:.0f} mV at {corner} is below "
                             f"{SENSE_MIN_HEADROOM * 1e3:.0f} mV")
    return result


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
    margins = headroom(unit, length)
    print(f"pair: w = {width} um, l = {PAIR_LENGTH} um, gm = {gm * 1e6:.1f} uS at typical, "
          f"gm/ID = {gm_id_slow:.1f} at slow_cold, gmb/gm = {body:.3f}")
    print(f"load: {LOAD_UNITS} units of w = {unit} um, l = {length} um per side "
          f"({LOAD_UNITS * unit * length:.1f} um2)")
    print(f"degeneration: {total / 1e3:.2f} kOhm as {RESISTOR_PIECES} pieces of "
          f"w = {RESISTOR_WIDTH} um, l = {piece} um")
    regular = {corner: sense_headroom("pfet_01v8", unit, length, corner) for corner in HEADROOM_CORNERS}
    print("sense vds - vdsat at rest, mV:")
    for corner in HEADROOM_CORNERS:
        print(f"  {corner:16s} {LOAD_DEVICE} {margins[corner] * 1e3:5.0f}   "
              f"pfet_01v8 {regular[corner] * 1e3:5.0f}")
    for name, size in sizes().items():
        print(f"{name:6s} w = {size['w']:6.2f} l = {size['l']:6.2f}")


if __name__ == "__main__":
    main()
