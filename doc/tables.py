"""Datasheet tables from one signoff run folder, written into doc/datasheet.rst in place."""
import argparse
import csv
import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CORNERS = ("typical", "slow_cold", "fast_hot")
COLUMNS = ("row", "where", "value", "unit", "netlist")
TABLE_OF_BENCH = {"seqbench": "logic", "seqreset": "logic", "flow": "logic", "logicmodel": "logic", "coverage": "coverage"}
FIGURE_LINE = re.compile(r"^([a-z][a-z0-9_]*) = (\S+)\s*$")

# printed figures shown beside the rows: bench, figure, title
PRINTED_TABLES = {
    "selftest": (
        ("osc", "s1_start_us", "section 1 start after selection (us)"),
        ("osc", "s2_start_us", "section 2 start after selection (us)"),
        ("osc", "s1_freq_mhz", "section 1 frequency (MHz)"),
        ("osc", "s2_freq_mhz", "section 2 frequency (MHz)"),
        ("osc", "ratio", "section 2 over section 1"),
        ("osc", "s1_amp_mv", "section 1 amplitude on the sense bus (mV)"),
        ("osc", "s2_amp_mv", "section 2 amplitude on the sense bus (mV)"),
        ("osc", "spike_mv", "comparator spike on the sense bus, differential (mV)"),
        ("osc", "spike_cm_mv", "comparator spike on the sense bus, common mode (mV)"),
        ("selftest", "count1", "count of section 1"),
        ("selftest", "count2", "count of section 2"),
        ("selftest", "sections_passed", "sections passed"),
    ),
    "figures": (
        ("ac", "dc_gain_db", "passband gain at 10 kHz (dB)"),
        ("wake", "cm_err_mv", "output common mode less vcm, 200 mV input (mV)"),
        ("wake", "vcm_mv", "vcm (mV)"),
        ("power", "idd_ua", "enabled supply current (uA)"),
        ("startup", "iref_ua", "bias reference current (uA)"),
        ("startup", "nbias_settle_us", "bias settling after enable (us)"),
    ),
}


class TableError(Exception):
    pass


def load_rows(config):
    """The [[spec]] rows of a configuration and of the files that it includes, in order."""
    config = Path(config)
    with open(config, "rb") as handle:
        data = tomllib.load(handle)
    rows = []
    include = data.get("include", [])
    for name in [include] if isinstance(include, str) else include:
        rows += load_rows(name if Path(name).is_absolute() else ROOT / name)
    rows += data.get("spec", [])
    return rows


def read_values(path):
    """values.csv of a signoff run as {(row, corner, at): (value, note, netlist)}.

    at is the setting of a row with at = {...}, written after the corner ("typical code=0"),
    and empty for every other row."""
    path = Path(path)
    if not path.is_file():
        raise TableError(f"{path} is missing")
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        missing = [column for column in COLUMNS if column not in (reader.fieldnames or [])]
        if missing:
            raise TableError(f"{path} has no column {', '.join(missing)}")
        values = {}
        for number, record in enumerate(reader, 2):
            if any(record[column] is None for column in COLUMNS):
                raise TableError(f"{path}:{number} is short")
            place, _, note = record["where"].partition(",")
            corner, _, at = place.strip().partition(" ")
            if corner not in CORNERS or (at and not re.fullmatch(r"\w+=\S+( \w+=\S+)*", at)):
                raise TableError(f"{path}:{number} names an unknown corner {place!r}")
            try:
                value = float(record["value"])
            except ValueError:
                raise TableError(f"{path}:{number} value {record['value']!r} is not a number") from None
            key = (record["row"], corner, at)
            if key in values:
                raise TableError(f"{path}:{number} repeats {record['row']} at {place}")
            values[key] = (value, note.strip(), record["netlist"])
    if not values:
        raise TableError(f"{path} holds no figures")
    return values


def read_figures(folder):
    """name = value lines printed into the logs of one bench run."""
    folder = Path(folder)
    logs = [folder / name for name in ("run.log", "post.log", "command.log") if (folder / name).is_file()]
    if not logs:
        raise TableError(f"{folder} has no log")
    figures = {}
    for log in logs:
        for line in log.read_text(errors="replace").splitlines():
            match = FIGURE_LINE.match(line)
            if match:
                try:
                    figures[match[1]] = float(match[2])
                except ValueError:
                    raise TableError(f"{log}: {line.strip()!r} is not a number") from None
    return figures


def number(value):
    return f"{value:.4g}"


def limit_text(row):
    low, high = row.get("min"), row.get("max")
    if low is not None and high is not None:
        text = f"{number(low)} to {number(high)}"
    elif low is not None:
        text = f"at least {number(low)}"
    elif high is not None:
        text = f"at most {number(high)}"
    else:
        raise TableError(f"row {row['name']} has no limit")
    return f"{text} (stretch)" if row.get("stretch") else text


def source_text(bench, netlists, extracted):
    if bench == "model":
        return "model against extracted core"
    if bench == "coverage":
        return "model"
    if bench == "logicmodel":
        return "RTL in d_cosim around the model"
    if bench == "flow":
        return "sequencer layout"
    if not netlists:
        return ""
    if netlists == {"configured"}:
        return "RTL"
    if netlists == {"schematic"}:
        return "extracted core in schematic filter" if extracted else "schematic"
    return ", ".join(sorted(netlists))


def cell_text(cell):
    # a lone punctuation mark (a unit of %) would read as a section underline
    return "\\" + cell if len(cell) == 1 and not cell.isalnum() else cell


def list_table(header, lines, widths):
    text = [".. list-table::", "   :header-rows: 1", f"   :widths: {' '.join(map(str, widths))}", ""]
    for line in [header] + lines:
        text.append(f"   * - {cell_text(line[0])}")
        text += [f"     - {cell_text(cell)}" if cell else "     -" for cell in line[1:]]
    return "\n".join(text)


def check_rows(rows, values):
    known = {row["name"] for row in rows}
    strangers = sorted({name for name, _, _ in values} - known)
    if strangers:
        raise TableError(f"values.csv has rows that no configuration defines: {', '.join(strangers)}")


def row_corners(row):
    """Corners that a row is judged at; a mismatch row runs its samples at typical."""
    if "corners" in row:
        return row["corners"]
    return ("typical",) if "samples" in row else CORNERS


def rows_table(rows, values, extracted, table):
    """One line per figure of the rows kept in this table, every row on that figure merged into its limit.

    A row with at = {...} takes a line of its own for each setting that the run holds."""
    groups = {}
    for row in rows:
        if TABLE_OF_BENCH.get(row["figure"].split(".")[0], "characteristics") != table:
            continue
        if "at" in row:
            settings = sorted({at for name, _, at in values if name == row["name"] and at},
                              key=lambda at: [int(part) if part.isdigit() else part for part in re.split(r"(\d+)", at)])
            for at in settings:
                groups[(row["name"], at)] = ([row], at)
        else:
            groups.setdefault((row["figure"], ""), ([], ""))[0].append(row)

    lines = []
    for (figure, _), (group, at) in groups.items():
        ran = any((row["name"], corner, at) in values for row in group for corner in CORNERS)
        cells, netlists = [], set()
        for corner in CORNERS:
            found = [values[(row["name"], corner, at)] for row in group if (row["name"], corner, at) in values]
            specified = any(corner in row_corners(row) for row in group)
            if found:
                value, note, netlist = found[0]
                cells.append(number(value) + (f" ({note})" if note else ""))
                netlists.add(netlist)
            elif specified and ran:
                raise TableError(f"{figure}{' ' + at if at else ''} has no value at {corner}")
            else:
                cells.append("not run" if specified else "")
        limit = "; ".join(dict.fromkeys(limit_text(row) for row in group))
        source = source_text(group[0]["figure"].split(".")[0], netlists, extracted)
        title = group[0]["about"] + (f" ({at.replace('=', ' ')})" if at else "")
        lines.append([title] + cells + [limit, group[0].get("unit", ""), source])
    header = ["figure", "typical", "slow_cold", "fast_hot", "limit", "unit", "source"]
    return list_table(header, lines, [34, 10, 10, 10, 12, 7, 17])


def printed_table(run, entries):
    """Figures printed by the benches at each corner where the bench ran."""
    lines = []
    for bench, name, title in entries:
        cells = []
        for corner in CORNERS:
            folder = Path(run) / "spec" / bench / corner
            if not folder.is_dir():
                cells.append("")
                continue
            figures = read_figures(folder)
            if name not in figures:
                raise TableError(f"{bench} at {corner} printed no {name}")
            cells.append(number(figures[name]))
        if not any(cells):
            raise TableError(f"the run holds no {bench} testbench")
        lines.append([title] + cells + [bench])
    return list_table(["figure", "typical", "slow_cold", "fast_hot", "testbench"], lines, [40, 11, 11, 11, 11])


def bench_table(run, bench, prefix=""):
    """Every figure that a bench printed whose name starts with prefix, at each corner where it ran."""
    folder = Path(run) / "spec" / bench
    if not folder.is_dir():
        return f"The run holds no {bench} testbench."
    corners = [corner for corner in CORNERS if (folder / corner).is_dir()]
    if not corners:
        raise TableError(f"{folder} holds no corner")
    figures = {corner: read_figures(folder / corner) for corner in corners}
    names = [name for name in dict.fromkeys(name for corner in corners for name in figures[corner])
             if name.startswith(prefix)]
    if not names:
        raise TableError(f"the {bench} testbench printed no figure")
    lines = [[name] + [number(figures[corner][name]) if name in figures[corner] else "" for corner in corners]
             for name in names]
    return list_table(["figure"] + corners, lines, [30] + [12] * len(corners))


def powerdown_table(run, values):
    """Supply current with en low: the analog supply and the sequencer's transistors on vccd, at fast_hot."""
    analog = values.get(("powerdown", "fast_hot", ""))
    if analog is None:
        raise TableError("the run holds no power-down current at fast_hot")
    analog_ua = analog[0]
    folder = Path(run) / "spec" / "seqpower" / "fast_hot"
    if not folder.is_dir():
        raise TableError("the run holds no seqpower testbench at fast_hot")
    figures = read_figures(folder)
    missing = [name for name in ("vccd_off_ua", "total_off_ua") if name not in figures]
    if missing:
        raise TableError(f"the seqpower testbench printed no {', '.join(missing)}")
    lines = [
        ["analog supply vdd, ff, 1.9 V, 85 C", number(analog_ua), "pdown testbench, extracted core in schematic filter"],
        ["sequencer supply vccd, ff, 1.9 V, 85 C", number(figures["vccd_off_ua"]),
         "seqpower testbench, synthesised sequencer as kit cell transistors, en low and the clock running"],
        ["total", number(figures["total_off_ua"]), "limit 2 uA (row total_powerdown, with the seqpower testbench's own vdd run)"],
    ]
    return list_table(["supply", "current (uA)", "source"], lines, [30, 12, 40])


def replace_block(text, name, body, generator="doc/tables.py"):
    begin = f".. begin {name} table, generated by {generator}"
    end = f".. end {name} table"
    pattern = re.compile(re.escape(begin) + r".*?" + re.escape(end), re.S)
    if len(pattern.findall(text)) != 1:
        raise TableError(f"the datasheet needs exactly one {name} table block")
    return pattern.sub(lambda _: f"{begin}\n\n{body}\n\n{end}", text)


def folder_name(run):
    """A path relative to the project, or the last three parts (build/signoff/NAME) of a run made elsewhere."""
    try:
        return str(Path(run).resolve().relative_to(ROOT))
    except ValueError:
        return "/".join(Path(run).resolve().parts[-3:])


def blocks(run, label, config):
    run = Path(run)
    rows = load_rows(config)
    values = read_values(run / "spec" / "values.csv")
    check_rows(rows, values)
    extracted = (run / "cells" / "core").is_dir()
    sentence = f"Generated from {label}, run folder ``{folder_name(run)}``."
    bodies = {
        "characteristics": rows_table(rows, values, extracted, "characteristics"),
        "figures": printed_table(run, PRINTED_TABLES["figures"]),
        "powerdown": powerdown_table(run, values),
        "selftest": printed_table(run, PRINTED_TABLES["selftest"]),
        "coverage": rows_table(rows, values, extracted, "coverage") + "\n\n" + bench_table(run, "coverage"),
        "logic": rows_table(rows, values, extracted, "logic") + "\n\n" + bench_table(run, "flow"),
        "model": bench_table(run, "model", "param_"),
    }
    return {name: sentence + "\n\n" + body for name, body in bodies.items()}


def main(arguments):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", nargs="?", default="build/signoff/pavetestfilter")
    parser.add_argument("--label", required=True, help="the run's name in the datasheet, such as its revision")
    parser.add_argument("--config", default=str(ROOT / "signoff/pavetestfilter.toml"))
    parser.add_argument("--datasheet", default=str(ROOT / "doc/datasheet.rst"))
    options = parser.parse_args(arguments)

    path = Path(options.datasheet)
    text = path.read_text()
    for name, body in blocks(options.run, options.label, options.config).items():
        text = replace_block(text, name, body)
    path.write_text(text)
    print(f"{path}: tables from {options.run} ({options.label})")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except TableError as error:
        print(f"tables: {error}", file=sys.stderr)
        sys.exit(1)
