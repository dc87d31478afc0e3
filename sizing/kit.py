import os
import subprocess
import tempfile
from pathlib import Path

COMBINED = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/combined"

CORNERS = {
    "typical": dict(process="tt", vdd=1.8, temp=27, rescap="nom"),
    "slow_cold": dict(process="ss", vdd=1.7, temp=-40, rescap="high"),
    "fast_hot": dict(process="ff", vdd=1.9, temp=85, rescap="low"),
    "sf_cold_rc_high": dict(process="sf", vdd=1.7, temp=-40, rescap="high"),
}


SPICEINIT = "set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\n"


def header(corner):
    setting = CORNERS[corner]
    process, rescap = setting["process"], setting["rescap"]
    pair = "typical__cap_typical" if rescap == "nom" else f"{rescap}__cap_{rescap}"
    lines = [
        f"* {corner}",
        ".param MC_MM_SWITCH=0 MC_PR_SWITCH=0 corner_factor=1 process_mc_factor=1 mismatch_factor=1",
        f".include {COMBINED}/continuous/parameters_fet_{process}.spice",
        f".include {COMBINED}/continuous/parameters_res_{rescap}.spice",
        f".include {COMBINED}/continuous/parameters_cap_{rescap}.spice",
    ]
    for name in ("global", "fet", "bjt", "diodes", "resistors", "capacitors"):
        lines.append(f".include {COMBINED}/continuous/models_{name}.spice")
    lines += [
        f".include {COMBINED}/corners/{process}.spice",
        f".include {COMBINED}/corners/{process}/specialized_cells.spice",
        f".include {COMBINED}/rescap/res_{pair}.spice",
        f".include {COMBINED}/rescap/res_{pair}__lin.spice",
        f".temp {setting['temp']}",
        f".param vdd={setting['vdd']}",
    ]
    return "\n".join(lines) + "\n"


def run(deck, outputs):
    """Run a deck in a scratch folder and return the text of each named output file."""
    with tempfile.TemporaryDirectory() as folder:
        path = Path(folder) / "run.sp"
        path.write_text(deck)
        (Path(folder) / ".spiceinit").write_text(SPICEINIT)
        result = subprocess.run(["ngspice", "-b", str(path)], cwd=folder, capture_output=True, text=True, timeout=600)
        texts = {}
        for name in outputs:
            target = Path(folder) / name
            if not target.exists():
                raise RuntimeError(f"ngspice wrote no {name}:\n{result.stdout[-2000:]}\n{result.stderr[-2000:]}")
            texts[name] = target.read_text()
        return texts
