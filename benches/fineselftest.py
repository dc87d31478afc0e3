"""Whole-circuit self-test in the fine mode, every analog block as transistors and the sequencer in d_cosim."""
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import logicmodel
import measure
import model

ROOT = Path(__file__).resolve().parents[1]
RUN_TIME = logicmodel.FINE_RUN_TIME
START_TIME = 2e-6

# mode drives to the filter, each through a kit buffer on vccd into the fixture's driver resistance
DRIVES = ("test", "sel", "kick", "route", "pol", "code0", "code1", "code2", "code3", "code4")
PINS = {"test": "testx", "sel": "selx", "kick": "kickx", "route": "routex", "pol": "polx",
        "code0": "thr0x", "code1": "thr1x", "code2": "thr2x", "code3": "thr3x", "code4": "thr4x"}


def deck():
    outputs, digital, analog, values, echoes = logicmodel.fine_wiring()
    buffers = "\n".join(f"xb{name} a{name} 0 0 vccd vccd {PINS[name]} sky130_fd_sc_hd__buf_2" for name in DRIVES)
    return f"""whole-circuit self-test in the fine mode
{model.kit_includes()}.include {ROOT}/top/filter.spice
.include {ROOT}/benches/fixture.spice
.include {ROOT}/benches/code.spice

vsp sp 0 {{vdd/2 + 0.1}}
vsn sn 0 {{vdd/2 - 0.1}}
vvccd vccd 0 {{vccd}}
venx enx 0 pwl(0 0 100n 0 101n {{vdd}})
vclkx clkx 0 pulse(0 {{vdd}} 0 1n 1n 24n 50n)
vstart startx 0 pwl(0 0 {START_TIME:g} 0 {START_TIME + 1e-9:g} {{vccd}})
vfine finex 0 {{vccd}}
vpor porx 0 pwl(0 0 {logicmodel.POR_TIME:g} 0 {logicmodel.POR_TIME + 1e-9:g} {{vccd}})

* sequencer inputs
abridgein [clkx enx startx cmpbuf finex porx] [dclk den dstart dcmp dfine dpor] sense
.model sense adc_bridge(in_low=0.9 in_high=0.9 rise_delay=10p fall_delay=10p)

* sequencer, most significant bit first on both vectors
aseq [dpor dfine dcmp dstart den dclk]
+ [{outputs}] sequencer
.model sequencer d_cosim(simulation="{logicmodel.FINE_COSIM}" delay=10p)

* mode drives through kit standard cells
abridgeout [{" ".join(f"d{name}" for name in DRIVES)}] [{" ".join(f"a{name}" for name in DRIVES)}] drive
.model drive dac_bridge(out_low=0 out_high={{vccd}} out_undef={{vccd/2}} input_load=1f t_rise=200p t_fall=200p)
{buffers}

* results for the record
abridgerec [{digital}]
+ [{analog}] record
.model record dac_bridge(out_low=0 out_high=1 out_undef=0.5 input_load=1f t_rise=1n t_fall=1n)

.control
set num_threads=1
save {analog} xdut.sensep xdut.sensen
tran 2n {RUN_TIME:g} 0 5n
wrdata fine_sense.txt v(xdut.sensep) v(xdut.sensen)
let last = length(time) - 1
{chr(10).join(values)}
echo "record {echoes}"
.endc
.end
"""


def main(arguments):
    if arguments:
        raise model.ModelError("usage: fineselftest.py")
    if not logicmodel.FINE_COSIM.exists():
        raise model.ModelError(f"{logicmodel.FINE_COSIM} is missing; run make cosim")
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    record = logicmodel.read_fine_record(model.simulate(folder, "fine_selftest", deck()))
    if record["done"] != 1:
        raise measure.MeasureError("the sequencer did not finish within the run")
    print(f"sections_passed = {record['pass1'] + record['pass2']}")
    for name in logicmodel.FINE_RECORD[3:]:
        print(f"{name} = {record[name]}")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except (model.ModelError, measure.MeasureError) as error:
        print(f"fineselftest: {error}", file=sys.stderr)
        sys.exit(1)
