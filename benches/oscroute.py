"""Each section as an oscillator before and after the cut couplers are routed into it."""
import os
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure
import model

ROOT = Path(__file__).resolve().parents[1]

# route asserted well after the section's own frequency is read, record ended once it has settled again
ROUTE_AT = 14e-6
ROUTE_SETTLE = 1.5e-6
STOP = 24e-6
SELECTED = 2e-6


def route_decks(body, hold):
    """The osc testbench split by section, with route asserted at ROUTE_AT in each."""
    decks = {}
    for section, text in model.section_decks(body).items():
        text, changes = re.subn(r"^tran 2n 16u 0 5n$", f"tran 2n {STOP * 1e6:g}u 0 5n", text, flags=re.M)

        # one kick and one section for the whole record
        text, kicks = re.subn(r"^(vkickx kickx 0 pwl\(0 0 3u 0 3.001u \{vdd\} 3.2u \{vdd\} 3.201u 0) .*\)$",
                              r"\1)", text, flags=re.M)
        if section == 1:
            text, selects = re.subn(r"^vselx selx 0 .*$", "vselx selx 0 0", text, flags=re.M)
            kicks *= selects
        held = re.sub(r"^vroutex routex 0 0$",
                      f"vroutex routex 0 pwl(0 0 {ROUTE_AT:g} 0 {ROUTE_AT + 1e-9:g} {{vdd}})", hold, flags=re.M)
        if held == hold:
            raise model.ModelError("benches/hold.spice no longer holds route with vroutex")
        text, includes = re.subn(r"^\.include \S*/benches/hold\.spice$", lambda _: held.rstrip("\n"), text, flags=re.M)
        if changes != 1 or includes != 1 or kicks != 1:
            raise model.ModelError("the section decks no longer have the transient and hold include that oscroute edits")
        decks[section] = text.replace("oscillation of section", "routed oscillation of section", 1)
    return decks


def readings(time, differential):
    """Start, frequency and amplitude before the route, frequency and amplitude after it."""
    start, frequency, amplitude = measure.oscillation(time, differential, SELECTED, ROUTE_AT, model.THRESHOLD)
    _, routed, routed_amplitude = measure.oscillation(time, differential, ROUTE_AT + ROUTE_SETTLE, STOP,
                                                      model.THRESHOLD)
    return start, frequency, amplitude, routed, routed_amplitude


def main(arguments):
    if arguments:
        raise model.ModelError("usage: oscroute.py")
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    hold = (ROOT / "benches" / "hold.spice").read_text()
    decks = route_decks(model.bench_body("osc"), hold)
    model.simulate_together(folder, {f"osc_s{section}": text for section, text in decks.items()})
    for section in decks:
        time, positive, negative = measure.read_columns(folder / f"osc_s{section}.txt", 3)
        differential = [p - n for p, n in zip(positive, negative)]
        start, frequency, amplitude, routed, routed_amplitude = readings(time, differential)
        print(f"s{section}_start_us = {start * 1e6:.4f}")
        print(f"s{section}_mhz = {frequency * 1e-6:.5f}")
        print(f"s{section}_amp_mv = {amplitude * 1e3:.2f}")
        print(f"s{section}_route_mhz = {routed * 1e-6:.5f}")
        print(f"s{section}_route_amp_mv = {routed_amplitude * 1e3:.2f}")
        print(f"s{section}_route_ratio = {routed / frequency:.5f}")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except (model.ModelError, measure.MeasureError) as error:
        print(f"oscroute: {error}", file=sys.stderr)
        sys.exit(1)
