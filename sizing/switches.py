"""Switch sizes from on-resistance swept in the kit at the worst corners."""
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import kit

SIGNAL_LOW, SIGNAL_HIGH = 0.75, 1.05
SWEEP_CORNERS = ("slow_cold", "fast_hot")


def on_resistance(device, width, length, corner, level):
    """Resistance of a switch passing a small current at a signal level, gate driven fully on."""
    polarity = "p" if "pfet" in device else "n"
    gate = "0" if polarity == "p" else "{vdd}"
    body = "{vdd}" if polarity == "p" else "0"
    junction = f"ad={width*0.29:.4g} as={width*0.29:.4g} pd={2*width+0.58:.4g} ps={2*width+0.58:.4g}"
    deck = kit.header(corner) + f"""
vs s 0 {level}
vb b 0 {body}
vg g 0 {gate}
itest s d 1u
vd d dmeas 0
rload dmeas s 1e12
xdut d g s b sky130_fd_pr__{device} w={width} l={length} {junction}
.control
set num_threads=1
op
echo "$&v(d) $&v(s)" > ron.txt
.endc
.end
"""
    text = kit.run(deck, ["ron.txt"])["ron.txt"].split()
    drain, source = float(text[0]), float(text[1])
    return abs(source - drain) / 1e-6


LEVELS = (SIGNAL_LOW, 0.9, SIGNAL_HIGH)
GATE_N = {"w": 2.2, "l": 0.5}


def worst_resistance(device, width, length, partner=None):
    """Worst on-resistance over corners and signal levels, with an optional NMOS in parallel."""
    worst = 0.0
    for corner in SWEEP_CORNERS:
        for level in LEVELS:
            value = on_resistance(device, width, length, corner, level)
            if partner:
                other = on_resistance("nfet_01v8_lvt", partner["w"], partner["l"], corner, level)
                value = 1.0 / (1.0 / value + 1.0 / other)
            worst = max(worst, value)
    return worst


def width_for(device, length, target, widths, partner=None):
    """Smallest width from the list whose worst on-resistance meets the target."""
    for width in widths:
        if worst_resistance(device, width, length, partner) <= target:
            return width
    raise ValueError(f"{device} l={length} misses {target} ohm at every width tried")


def sizes():
    return {
        "splitsw": {"w": width_for("pfet_01v8_lvt", 0.35, 10000.0, [10, 15, 20, 25, 30, 40]), "l": 0.35},
        "tg_n": GATE_N,
        "tg_p": {"w": width_for("pfet_01v8_lvt", 0.35, 15000.0, [1, 2, 3, 4, 6, 8], GATE_N), "l": 0.35},
    }


if __name__ == "__main__":
    for name, size in sizes().items():
        print(name, size)
