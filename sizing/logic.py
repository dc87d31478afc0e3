"""Sizes of the comparator, the control gates and the switches."""
import math
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import gmid
import switches

MINIMUM_N = 0.42
VTH_MATCH = {"nfet_01v8": 3.356e-3}

# At fast_hot the kit's pfet_01v8 leaks about 45 nA per um of width at l = 0.15 um
# and a few pA at 0.25 um, so every logic pmos takes the longer length.
GATE_P_LENGTH = 0.25

# The latch pair adds up to about 1 mV of input-referred sigma at fast_hot,
# so the input pair is held to 2 mV of the 3 mV budget.
PAIR_SIGMA = 2.0e-3

# The tail's on-current sets how long the pair integrates before the latch regenerates.
# A quarter-pair tail at l = 0.15 switched on within the clock edge at fast_hot, and the
# pair's 1.2 V source step then kicked the preamplifier outputs while the latch decided.
TAIL_LENGTH = 0.3
TAIL_CURRENT = 52e-6


def drive_ratio():
    """PMOS to NMOS width ratio for equal on-current at full gate drive."""
    n_rows = gmid.sweep("nfet_01v8", 0.15, "typical", 0.9)
    p_rows = gmid.sweep("pfet_01v8", GATE_P_LENGTH, "typical", 0.9)
    n_on = max(row[1] for row in n_rows)
    p_on = max(row[1] for row in p_rows)
    return round(n_on / p_on)


def geometry_factor(w, l):
    """Scale the kit applies to the nfet_01v8 threshold, mismatch term included."""
    return (0.008 * 8 / l + 0.992) * (0.035 * 7 / w + 0.965) * (0.001 * 56 / (w * l) + 0.999)


def pair_sigma(w, l):
    """Pelgrom sigma of the threshold difference of two matched nfet_01v8."""
    return math.sqrt(2) * VTH_MATCH["nfet_01v8"] * geometry_factor(w, l) / math.sqrt(w * l)


def comparator_pair(length=0.5):
    """Input pair width for the comparator's offset sigma, in 0.5 um steps."""
    for steps in range(1, 201):
        if pair_sigma(steps * 0.5, length) <= PAIR_SIGMA:
            return {"w": steps * 0.5, "l": length}
    raise ValueError(f"no pair width up to 100 um meets {PAIR_SIGMA} V at l={length}")


def comparator_tail():
    """Tail width for its on-current at full gate drive, in 0.05 um steps."""
    rows = gmid.sweep("nfet_01v8", TAIL_LENGTH, "typical", 0.9)
    per_um = max(row[1] for row in rows) / 10
    return {"w": max(MINIMUM_N, round(round(TAIL_CURRENT / per_um / 0.05) * 0.05, 2)), "l": TAIL_LENGTH}


def sizes():
    ratio = drive_ratio()
    gate_n = {"w": MINIMUM_N, "l": 0.15}
    gate_p = {"w": round(MINIMUM_N * ratio, 2), "l": GATE_P_LENGTH}
    pair = comparator_pair()
    switch = switches.sizes()
    return {
        "ratio": ratio,
        "gate_n": gate_n,
        "gate_p": gate_p,
        "comparator_pair": pair,
        "comparator_tail": comparator_tail(),
        "splitsw": switch["splitsw"],
        "tg_n": switch["tg_n"],
        "tg_p": switch["tg_p"],
    }


if __name__ == "__main__":
    for name, size in sizes().items():
        print(name, size)
