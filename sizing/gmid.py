"""gm/ID tables of the kit's devices, swept in ngspice at a corner."""
import argparse
import csv
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import kit

DEVICES = {
    "nfet_01v8_lvt": "n",
    "nfet_01v8": "n",
    "pfet_01v8": "p",
    "pfet_01v8_lvt": "p",
}
WIDTH = 10.0
COLUMNS = ["vgs", "id_per_w", "gm_id", "gds_id", "cgg_per_w", "vth", "vdsat"]


def sweep(device, length, corner="typical", vds=0.45, vsb=0.0):
    """Sweep |vgs| of a 10 um wide device and return rows of COLUMNS."""
    polarity = DEVICES[device]
    sign = 1 if polarity == "n" else -1
    drain, source, body = (sign * vds, 0.0, -sign * vsb)
    model = f"m.xdut.msky130_fd_pr__{device}"
    deck = kit.header(corner) + f"""
vd d 0 {drain}
vg g 0 0
vb b 0 {body}
xdut d g 0 b sky130_fd_pr__{device} w={WIDTH} l={length} ad={WIDTH*0.29} as={WIDTH*0.29} pd={2*WIDTH+0.58} ps={2*WIDTH+0.58}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save @{model}[id] @{model}[gm] @{model}[gds] @{model}[cgg] @{model}[vth] @{model}[vdsat]
dc vg 0 {sign*1.8} {sign*0.01}
wrdata sweep.txt @{model}[id] @{model}[gm] @{model}[gds] @{model}[cgg] @{model}[vth] @{model}[vdsat]
.endc
.end
"""
    text = kit.run(deck, ["sweep.txt"])["sweep.txt"].splitlines()
    rows = []
    for line in text[1:]:
        values = [float(item) for item in line.split()]
        vgs, current, gm, gds, cgg, vth, vdsat = values
        current = abs(current)
        if current < 1e-12:
            continue
        rows.append([abs(vgs), current / WIDTH, gm / current, gds / current, abs(cgg) / WIDTH, abs(vth), abs(vdsat)])
    if not rows:
        raise RuntimeError(f"no conducting points for {device} l={length}")
    return rows


def lookup(rows, gm_id):
    """Interpolate a row at the given gm/ID on the falling part of the curve."""
    strong = [row for row in rows if row[0] > 0.2]
    strong.sort(key=lambda row: row[2])
    for low, high in zip(strong, strong[1:]):
        if low[2] <= gm_id <= high[2]:
            share = (gm_id - low[2]) / (high[2] - low[2]) if high[2] != low[2] else 0.0
            return [a + share * (b - a) for a, b in zip(low, high)]
    raise ValueError(f"gm/ID {gm_id} lies outside the table ({strong[0][2]:.1f} to {strong[-1][2]:.1f})")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("device", choices=sorted(DEVICES))
    parser.add_argument("length", type=float)
    parser.add_argument("--corner", default="typical", choices=sorted(kit.CORNERS))
    parser.add_argument("--vds", type=float, default=0.45)
    parser.add_argument("--out", type=Path)
    args = parser.parse_args()
    rows = sweep(args.device, args.length, args.corner, args.vds)
    handle = open(args.out, "w", newline="") if args.out else sys.stdout
    writer = csv.writer(handle)
    writer.writerow(COLUMNS)
    for row in rows:
        writer.writerow([f"{value:.6g}" for value in row])


if __name__ == "__main__":
    main()
