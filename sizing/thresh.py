"""Amplitude threshold string sizes: bias copy, res_high_po taps, tap trees and the common-mode divider."""
import sys
from functools import lru_cache
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import bias
import gmid
import kit
import logic

ROOT = Path(__file__).resolve().parents[1]

# 12.5 mV at typical puts the typical amplitude (203 mV) near code 16 and code 31 (388 mV)
# at 1.5 times the largest good amplitude, fast_hot's 252 mV, with the step following I R
STEP = 12.5e-3
CODES = 32
TAIL_L = 4.0
# a quarter tail unit keeps each segment near 5 kohm, long enough that the heads are a few percent of it
SINK_W = 2.5
SEGMENT_W = 1.0
MIRROR_L, MIRROR_GM_ID = 2.0, 12.0
SWITCH = {"w": 1.0, "l": 0.15}
OFF = {"w": 1.0, "l": 0.5}
TAP_N = {"w": 0.42, "l": 0.15}
TAP_P = {"w": 0.42, "l": 0.35}


@lru_cache(maxsize=None)
def copy_current(corner="typical"):
    """Drain current of the string's nbias copy, from the bias cell itself after its start-up."""
    deck = kit.header(corner) + f"""
.include {ROOT}/cells/bias.spice
vsup vdd 0 {{vdd}}
ven en 0 pwl(0 0 100n 0 101n {{vdd}})
xbias vdd 0 en nbias vcm bias
vd d 0 0.75
xcopy d nbias 0 0 sky130_fd_pr__nfet_01v8 w={SINK_W} l={TAIL_L} ad={SINK_W * 0.29:g} as={SINK_W * 0.29:g} pd={2 * SINK_W + 0.58:g} ps={2 * SINK_W + 0.58:g}
.control
set num_threads=1
tran 10n 3u
meas tran current avg i(vd) from=2.5u to=3u
echo "$&current" > copy.txt
.endc
.end
"""
    return abs(float(kit.run(deck, ["copy.txt"])["copy.txt"].split()[0]))


def segment_resistance(current):
    """Each side of the mid tap steps half the threshold step, so thp and thn move apart by one step per code."""
    return STEP / 2 / current


def design():
    current = copy_current()
    pmos = gmid.lookup(gmid.sweep("pfet_01v8", MIRROR_L, "typical"), MIRROR_GM_ID)
    return {
        "current": current,
        "segment_r": segment_resistance(current),
        "segment_l": bias.high_po_length(segment_resistance(current), SEGMENT_W),
        "mirror_w": bias.grid(current / pmos[1], 0.05),
        "span": (CODES - 1) * STEP / 2,
    }


def sizes():
    d = design()
    bias_sizes = bias.sizes()
    ratio = logic.drive_ratio()
    segment = {"w": SEGMENT_W, "l": d["segment_l"]}
    sink = {"w": SINK_W, "l": TAIL_L}
    mirror = {"w": d["mirror_w"], "l": MIRROR_L}
    result = {
        "xsink": dict(sink), "xref": dict(sink),
        "xsinke": dict(SWITCH), "xrefe": dict(SWITCH),
        "xpd": dict(mirror), "xps": dict(mirror), "xpu": dict(OFF),
        "xdsw": dict(bias_sizes["xsw5"]), "xdt": dict(bias_sizes["xrt"]), "xdb": dict(bias_sizes["xrb"]),
        "xtn0": dict(TAP_N), "xtn1": dict(TAP_N), "xtp0": dict(TAP_P), "xtp1": dict(TAP_P),
    }
    for bit in ("thr0", "thr1", "thr2", "thr3", "thr4", "pol"):
        result[f"xinv{bit}_n"] = {"w": logic.MINIMUM_N, "l": 0.15}
        result[f"xinv{bit}_p"] = {"w": round(logic.MINIMUM_N * ratio, 2), "l": logic.GATE_P_LENGTH}
    for tap in range(1, CODES):
        result[f"xru{tap}"] = dict(segment)
        result[f"xrd{tap}"] = dict(segment)
    return result


def main():
    d = design()
    print(f"segment {d['segment_r'] / 1e3:.2f} kohm, w {SEGMENT_W} l {d['segment_l']}")
    print(f"string {d['current'] * 1e6:.3f} ua, sink w {SINK_W}, mirror w {d['mirror_w']}")
    print(f"taps span {d['span'] * 1e3:.0f} mV either side of the mid tap at typical")
    for name, size in sizes().items():
        print(f"{name:10s} w={size['w']:<8g} l={size['l']:g}")


if __name__ == "__main__":
    main()
