"""Whole-circuit cutoff search, every analog block as transistors and the sequencer in d_cosim, then ac at its code."""
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure
import model
import tune

ROOT = Path(__file__).resolve().parents[1]
START_TIME = 2e-6

# mode drives and trim bits to the filter, each through a kit buffer on vccd into the fixture's driver resistance
DRIVES = ("test", "sel", "kick") + tuple(f"trim{bit}" for bit in range(tune.BITS))


def deck():
    trim = " ".join(f"dtrim{bit}" for bit in reversed(range(tune.BITS)))
    count = " ".join(f"dcount{bit}" for bit in reversed(range(10)))
    counts = " ".join(f"n{bit}" for bit in reversed(range(10)))
    levels = " ".join(f"t{bit}" for bit in reversed(range(tune.BITS)))
    buffers = "\n".join(f"xb{name} a{name} 0 0 vccd vccd {name}x sky130_fd_sc_hd__buf_2" for name in DRIVES)
    return f"""whole-circuit cutoff search
{model.kit_includes()}.include {ROOT}/top/filter.spice
.include {ROOT}/benches/fixture.spice
.include {ROOT}/benches/hold.spice

vsp sp 0 {{vdd/2}}
vsn sn 0 {{vdd/2}}
vvccd vccd 0 {{vccd}}
venx enx 0 pwl(0 0 100n 0 101n {{vdd}})
vclkx clkx 0 pulse(0 {{vdd}} 0 1n 1n 24n 50n)
vresetx resetx 0 pwl(0 0 50n 0 51n {{vccd}})
vstart startx 0 pwl(0 0 {START_TIME:g} 0 {START_TIME + 1e-9:g} {{vccd}})
vtune tunex 0 {{vccd}}

* sequencer inputs
abridgein [clkx enx startx cmpbuf resetx tunex] [dclk den dstart dcmp dreset dtune] sense
.model sense adc_bridge(in_low=0.9 in_high=0.9 rise_delay=10p fall_delay=10p)

* sequencer, most significant bit first on both vectors
aseq [dtune dreset dcmp dstart den dclk]
+ [{count} {trim} dtuned ddone dkick dsel dtest] sequencer
.model sequencer d_cosim(simulation="{tune.COSIM}" delay=10p)

* mode drives and trim bits through kit standard cells
abridgeout [dtest dsel dkick {" ".join(f"dtrim{bit}" for bit in range(tune.BITS))}]
+ [{" ".join(f"a{name}" for name in DRIVES)}] drive
.model drive dac_bridge(out_low=0 out_high={{vccd}} out_undef={{vccd/2}} input_load=1f t_rise=200p t_fall=200p)
{buffers}

* results for the record
abridgerec [ddone dtuned {trim} {count}] [done tuned {levels} {counts}] record
.model record dac_bridge(out_low=0 out_high=1 out_undef=0.5 input_load=1f t_rise=1n t_fall=1n)

.control
set num_threads=1
save done tuned {levels} {counts} xdut.sensep xdut.sensen
tran 2n {tune.RUN_TIME:g} 0 5n
wrdata search_sense.txt v(xdut.sensep) v(xdut.sensen) {" ".join(f"v(t{bit})" for bit in range(tune.BITS))}
let last = length(time) - 1
let done = v(done)[last]
let tuned = v(tuned)[last]
let code = {" + ".join(f"{2 ** bit}*v(t{bit})[last]" for bit in range(tune.BITS))}
let count = {" + ".join(f"{2 ** bit}*v(n{bit})[last]" for bit in range(10))}
echo "record done=$&done tuned=$&tuned code=$&code count=$&count"
.endc
.end
"""


def main(arguments):
    if arguments:
        raise model.ModelError("usage: tunesearch.py")
    if not tune.COSIM.exists():
        raise model.ModelError(f"{tune.COSIM} is missing; run make cosim")
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    record = tune.read_record(model.simulate(folder, "search", deck()))
    if record["done"] != 1:
        raise measure.MeasureError("the search did not finish within the run")
    found = model.figures(model.simulate(folder, "ac_trimmed", tune.transistor_deck("ac", record["code"])))
    if "f3db_mhz" not in found:
        raise measure.MeasureError("the ac response at the chosen code has no -3 dB point")
    print(f"tuned = {record['tuned']}")
    print(f"code = {record['code']}")
    print(f"last_count = {record['count']}")
    print(f"fc_mhz = {found['f3db_mhz']:.5f}")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except (model.ModelError, measure.MeasureError) as error:
        print(f"tunesearch: {error}", file=sys.stderr)
        sys.exit(1)
