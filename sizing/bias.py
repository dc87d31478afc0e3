"""Sizes of the constant-gm bias, its start-up, the nbias boost and the vcm divider."""
import math
import sys
from functools import lru_cache
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import gmid

PAIR_W, PAIR_L, PAIR_CURRENT = 12.0, 2.0, 10e-6
CORE_CURRENT = 5e-6
CORE_RATIO = 4
TAIL_W, TAIL_L, TAIL_CURRENT = 10.0, 4.0, 5e-6
MIRROR_L, MIRROR_GM_ID = 2.0, 12.0
NBIAS_LOAD = 15e-12
SLEW_TIME = 250e-9
BOOST_WINDOW = 250e-9
DELAY_CAP = 2e-12
VCM_CURRENT = 4e-6
VCM_SETTLE = 0.22e-6
VDD = 1.8

RES_SHEET = 325.0
RES_HEAD = 345.8312
MIM_DENSITY = 2e-15
SWITCH_L = 0.15
# a pfet_01v8 that is off across the supply is drawn at 0.5 um, because at 0.15 um it leaks 45 nA per um at fast_hot
OFF_L = 0.5
VCM_SWITCH_W = 2.0
PULLUP_W, PULLUP_L = 0.42, 20.0


def grid(value, step=0.01):
    return round(round(value / step) * step, 6)


def at_density(rows, density):
    """Interpolate a row at a drain current per um of width."""
    rows = sorted(rows, key=lambda row: row[1])
    for low, high in zip(rows, rows[1:]):
        if low[1] <= density <= high[1]:
            share = (density - low[1]) / (high[1] - low[1])
            return [a + share * (b - a) for a, b in zip(low, high)]
    raise ValueError(f"density {density:.3g} A/um lies outside the table")


def high_po_length(resistance, width):
    """Drawn length of a res_high_po of the given width, from the kit's body and head terms."""
    effective = width - 0.001 - 0.0672 * max(0.69 - width, 0.0)
    head = RES_HEAD / (effective + 0.1558)
    return grid((resistance - head) * effective / RES_SHEET - 0.247)


@lru_cache(maxsize=None)
def design(corner="typical"):
    pair_density = PAIR_CURRENT / PAIR_W
    lvt = gmid.sweep("nfet_01v8_lvt", PAIR_L, corner)
    pair = at_density(lvt, pair_density)

    # core at the pair's current density
    core_w = grid(CORE_CURRENT / pair_density, 0.05)
    vgs1 = at_density(lvt, CORE_CURRENT / core_w)[0]

    # resistor from the gate-source difference, body effect included
    resistance = 0.0
    for _ in range(4):
        vsb = CORE_CURRENT * resistance
        shifted = gmid.sweep("nfet_01v8_lvt", PAIR_L, corner, vsb=vsb)
        vgs2 = at_density(shifted, CORE_CURRENT / (CORE_RATIO * core_w))[0]
        resistance = (vgs1 - vgs2) / CORE_CURRENT

    tail = at_density(gmid.sweep("nfet_01v8", TAIL_L, corner), TAIL_CURRENT / TAIL_W)
    pmos = gmid.lookup(gmid.sweep("pfet_01v8", MIRROR_L, corner), MIRROR_GM_ID)
    mirror_w = grid(CORE_CURRENT / pmos[1], 0.5)

    # boost ratio for the slew time
    unit_cap = tail[4] * TAIL_W
    boost = 1
    while boost < 40 and (NBIAS_LOAD + boost * unit_cap) * tail[0] / ((boost + 1) * TAIL_CURRENT) > SLEW_TIME:
        boost += 1

    # boost window from the en delay, nor threshold near vdd/2
    delay_r = BOOST_WINDOW / (DELAY_CAP * math.log(2))
    delay_side = grid(math.sqrt(DELAY_CAP / MIM_DENSITY), 0.1)

    # vcm divider and its decoupling, top half shortened by the switch
    half = VDD / VCM_CURRENT / 2
    switch = gmid.sweep("pfet_01v8", OFF_L, corner, vds=0.05)[-1]
    switch_r = 0.05 / (switch[1] * VCM_SWITCH_W)
    vcm_cap = VCM_SETTLE / (math.log(100) * half / 2)
    vcm_side = grid(math.sqrt(vcm_cap / MIM_DENSITY), 0.1)

    pullup = gmid.sweep("pfet_01v8", PULLUP_L, corner, vds=VDD / 2)[-1][1] * PULLUP_W

    return dict(
        pullup=pullup, pair_gm_id=pair[2], core_w=core_w, vgs1=vgs1, resistance=resistance,
        gm_r=pair[2] * CORE_CURRENT * resistance, tail_vgs=tail[0], tail_gm_id=tail[2],
        unit_cap=unit_cap, mirror_w=mirror_w, mirror_vsg=pmos[0], boost=boost,
        delay_r=delay_r, delay_side=delay_side, vcm_half=half, switch_r=switch_r, vcm_cap=vcm_cap, vcm_side=vcm_side,
    )


def sizes():
    d = design()
    core = {"w": d["core_w"], "l": PAIR_L}
    mirror = {"w": d["mirror_w"], "l": MIRROR_L}
    result = {
        "xm1": dict(core),
        "xm3": dict(mirror), "xm4": dict(mirror), "xm5": dict(mirror),
        "xm6": {"w": TAIL_W, "l": TAIL_L},
        "xr1": {"w": 1.0, "l": high_po_length(d["resistance"], 1.0)},

        "xsw1": {"w": 2.0, "l": SWITCH_L},
        "xsw2": {"w": 1.0, "l": OFF_L},
        "xsw3": {"w": 1.0, "l": SWITCH_L},
        "xsw4": {"w": 2.0, "l": SWITCH_L},
        "xinvp": {"w": 1.0, "l": OFF_L},
        "xinvn": {"w": 0.42, "l": SWITCH_L},

        "xsu1": {"w": 0.42, "l": OFF_L},
        "xsu2": {"w": PULLUP_W, "l": PULLUP_L},
        "xsu3": {"w": 2.0, "l": PAIR_L},
        "xsu4": {"w": 0.42, "l": SWITCH_L},
        "xsu5": {"w": 0.42, "l": 0.5},

        "xbp": {"w": grid(d["boost"] * d["mirror_w"], 0.5), "l": MIRROR_L},
        "xbn": {"w": d["boost"] * TAIL_W, "l": TAIL_L},
        "xbtn": {"w": 1.0, "l": SWITCH_L},
        "xbtp": {"w": 1.0, "l": OFF_L},
        "xbpu": {"w": 1.0, "l": OFF_L},
        "xbsw1": {"w": 4.0, "l": SWITCH_L},
        "xbsw2": {"w": 4.0, "l": SWITCH_L},
        "xbsw3": {"w": 1.0, "l": SWITCH_L},
        "xbpd": {"w": 1.0, "l": SWITCH_L},
        "xbdd": {"w": 1.0, "l": SWITCH_L},
        "xnorp1": {"w": 2.0, "l": OFF_L},
        "xnorp2": {"w": 2.0, "l": OFF_L},
        "xnorn1": {"w": 0.42, "l": SWITCH_L},
        "xnorn2": {"w": 0.42, "l": SWITCH_L},
        "xbinvp": {"w": 1.0, "l": OFF_L},
        "xbinvn": {"w": 0.42, "l": SWITCH_L},
        "xbbufp": {"w": 2.0, "l": OFF_L},
        "xbbufn": {"w": 1.0, "l": SWITCH_L},
        "xrd": {"w": 0.35, "l": high_po_length(d["delay_r"], 0.35)},

        "xsw5": {"w": VCM_SWITCH_W, "l": OFF_L},
        "xsw6": {"w": 1.0, "l": SWITCH_L},
        "xrt": {"w": 0.35, "l": high_po_length(d["vcm_half"] - d["switch_r"], 0.35)},
        "xrb": {"w": 0.35, "l": high_po_length(d["vcm_half"], 0.35)},
    }
    for unit in "abcd"[:CORE_RATIO]:
        result[f"xm2{unit}"] = dict(core)
    return result


def main():
    d = design()
    print(f"pair gm/id {d['pair_gm_id']:.2f} at {PAIR_CURRENT / PAIR_W * 1e6:.3f} uA/um")
    print(f"core unit {d['core_w']} um, vgs {d['vgs1']:.3f} V, ratio {CORE_RATIO}")
    print(f"core resistor {d['resistance'] / 1e3:.2f} kohm, gm1 r = {d['gm_r']:.3f}")
    print(f"pair gm r = {d['gm_r'] * PAIR_CURRENT / CORE_CURRENT:.3f}")
    print(f"tail unit vgs {d['tail_vgs']:.3f} V, gm/id {d['tail_gm_id']:.1f}, cgg {d['unit_cap'] * 1e15:.0f} fF")
    print(f"mirror w {d['mirror_w']} um, vsg {d['mirror_vsg']:.3f} V")
    print(f"start-up pull-up {d['pullup'] * 1e9:.0f} nA at full drive")
    print(f"boost ratio {d['boost']}")
    print(f"delay {d['delay_r'] / 1e3:.0f} kohm, cap {d['delay_side']} um square")
    print(f"vcm switch {d['switch_r'] / 1e3:.1f} kohm")
    print(f"vcm halves {d['vcm_half'] / 1e3:.0f} kohm, cap {d['vcm_cap'] * 1e12:.2f} pF, {d['vcm_side']} um square")
    for name, size in sizes().items():
        print(f"{name:8s} w={size['w']:<8g} l={size['l']:g}")


if __name__ == "__main__":
    main()
