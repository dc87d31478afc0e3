"""Positive-feedback transconductor sizes from gm/ID tables at typical."""
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import gmid
import kit
import thresh

ROOT = Path(__file__).resolve().parents[1]

# n1's loss in test mode on the extracted core at typical, the pfota's own output conductance included
NODE_LOSS = 26.2e-6
LOSS_FACTOR = 1.46

# Every current source is the threshold string's own copy device on nbias. The oscillation limits
# near the pfota's side current over the node loss, and a copy of other geometry moves against the
# string's current by up to 16% over the corners.
COPY = {"w": thresh.SINK_W, "l": thresh.TAIL_L}
COPIES = 6

# moderate inversion, where the pair's gm at the copy current still follows the node loss over the corners,
# and a short degeneration brings g_ext to its target
PAIR_DEVICE = "nfet_01v8_lvt"
PAIR_LENGTH = 2.0
PAIR_GM_ID = 14.0
PAIR_VDS, PAIR_VSB = 0.45, 0.45
RESISTOR_WIDTH = 1.0

LOAD_LENGTH = 2.0
LOAD_GM_ID = 10.0

# the common-mode loop keeps its sense devices, with a tail of the same copies as each side
SENSE = {"w": 1.5, "l": 4.0}
SWITCH_LENGTH = 0.15
OFF = {"w": 1.0, "l": 0.5}


def width(device, length, gm_id, current, vds=0.45):
    row = gmid.lookup(gmid.sweep(device, length, "typical", vds), gm_id)
    return round(current / row[1] * 4) / 4


def side_current():
    return COPIES * thresh.copy_current()


def half_cell(pair_width, length):
    """g_ext of the pair with its copy tails and degeneration at typical, outputs held at vcm."""
    tails = "\n".join(f"xt{side}{index} s{side} nbias 0 0 sky130_fd_pr__nfet_01v8 w={COPY['w']} l={COPY['l']}"
                      for side in "ab" for index in range(COPIES))
    deck = kit.header("typical") + f"""
.include {ROOT}/cells/bias.spice
vsup vdd 0 {{vdd}}
ven en 0 {{vdd}}
xbias vdd 0 en nbias vcm bias
ehold hold 0 vcm 0 1
vdm dm 0 dc 0 ac 1
einp inp hold dm 0 0.5
einn inn hold dm 0 -0.5
voutp outp hold 0
voutn outn hold 0
xinp outn inp sa 0 sky130_fd_pr__{PAIR_DEVICE} w={pair_width} l={PAIR_LENGTH}
xinn outp inn sb 0 sky130_fd_pr__{PAIR_DEVICE} w={pair_width} l={PAIR_LENGTH}
xrp sa rm 0 sky130_fd_pr__res_high_po w={RESISTOR_WIDTH} l={length}
xrn rm sb 0 sky130_fd_pr__res_high_po w={RESISTOR_WIDTH} l={length}
{tails}
.control
set num_threads=1
ac lin 1 10k 10k
let g = real((i(voutp) - i(voutn)) / 2)
echo "$&g" > g.txt
.endc
.end
"""
    return float(kit.run(deck, ["g.txt"])["g.txt"].split()[0])


def pair(current):
    """Pair width from the table, and the degeneration length that brings g_ext to the target."""
    g_ext = LOSS_FACTOR * NODE_LOSS
    table = gmid.sweep(PAIR_DEVICE, PAIR_LENGTH, "typical", PAIR_VDS, PAIR_VSB)
    pair_width = round(current / gmid.lookup(table, PAIR_GM_ID)[1] * 4) / 4
    lengths = [1.0, 4.0]
    values = [1 / half_cell(pair_width, length) for length in lengths]
    for _ in range(6):
        if abs(values[-1] * g_ext - 1) < 1e-4:
            break
        slope = (values[-1] - values[-2]) / (lengths[-1] - lengths[-2])
        lengths.append(max(0.5, lengths[-1] + (1 / g_ext - values[-1]) / slope))
        values.append(1 / half_cell(pair_width, lengths[-1]))
    length = round(lengths[-1] * 100) / 100
    if length <= 0.5 or abs(values[-1] * g_ext - 1) > 0.01:
        raise ValueError(f"no degeneration brings the pair of {pair_width} um to {g_ext * 1e6:.1f} uS")
    return pair_width, length


def sizes(current=None):
    if current is None:
        current = side_current()
    pair_width, length = pair(current)
    piece = {"w": RESISTOR_WIDTH, "l": length}
    load_size = {"w": width("pfet_01v8", LOAD_LENGTH, LOAD_GM_ID, current), "l": LOAD_LENGTH}
    switch = {"w": 4.0, "l": SWITCH_LENGTH}

    result = {"xinp": {"w": pair_width, "l": PAIR_LENGTH}, "xinn": {"w": pair_width, "l": PAIR_LENGTH},
              "xrp": dict(piece), "xrn": dict(piece), "xoff": dict(OFF)}
    for name in ("xldp", "xldn", "xldd"):
        result[name] = dict(load_size)
    for name in ("xcsp", "xcrp", "xcsn", "xcrn"):
        result[name] = dict(SENSE)
    for tail in ("xta", "xtb", "xtcp", "xtcn"):
        for index in range(1, COPIES + 1):
            result[f"{tail}{index}"] = dict(COPY)
    for name in ("xena", "xenb", "xencp", "xencn"):
        result[name] = dict(switch)
    return result


if __name__ == "__main__":
    current = side_current()
    result = sizes(current)
    print(f"side current {current * 1e6:.2f} uA from {COPIES} copies, g_ext {LOSS_FACTOR * NODE_LOSS * 1e6:.1f} uS")
    print(f"pair w = {result['xinp']['w']} um, degeneration two pieces of w = {RESISTOR_WIDTH} um, "
          f"l = {result['xrp']['l']} um")
    for name, size in result.items():
        print(name, size)
