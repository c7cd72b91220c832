import argparse
import csv
import re
import tomllib
from pathlib import Path

CONFIGURATION = Path("crossings/zebcolumn.toml")

PURPOSES = {
    "ss_cold": "slow and cold",
    "ff_hot_1v62": "fast and hot at low supply",
    "sf_cold": "lowest column level",
    "fs_hot_1v62": "follower current-source headroom",
    "fs_hot_1v98": "follower current-source headroom",
    "ss_cold_rc_low": "passives against transistors",
    "ff_hot_rc_high": "passives against transistors",
}

LEVELS = [
    ("acquire.col_min_v", "Lowest column level, acquire", "V", "at least 0.15"),
    ("readout.col_min_v", "Lowest column level, readout", "V", "at least 0.15"),
    ("inl.col_min_v", "Lowest column level, inl", "V", "at least 0.15"),
    ("inl.headroom_mv", "Follower current-source headroom at the dark level, inl", "mV", "at least 50"),
]


def load_configuration(path, seen=None):
    seen = seen if seen is not None else set()
    data = tomllib.loads(path.read_text())
    merged = {"corner": [], "spec": [], "bench": [], "cell": []}
    includes = data.get("include", [])
    for name in [includes] if isinstance(includes, str) else includes:
        if name not in seen:
            seen.add(name)
            included = load_configuration(Path(name), seen)
            for key in merged:
                merged[key] += included[key]
    for key in merged:
        merged[key] += data.get(key, [])
    return merged


def main_rows(configuration):
    benches = {bench["name"] for bench in configuration["bench"]}
    rows = {}
    for spec in configuration["spec"]:
        bench = spec["figure"].split(".")[0]
        if bench not in benches:
            continue
        # a row narrowed to fewer corners gives way to the row of the same figure at every corner
        if spec["figure"] not in rows or "corners" in rows[spec["figure"]]:
            rows[spec["figure"]] = spec
    return list(rows.values())


def limit_text(spec):
    unit = f" {spec['unit']}" if "unit" in spec else ""
    bounds = []
    if "min" in spec:
        bounds.append(f"at least {spec['min']:g}{unit}")
    if "max" in spec:
        bounds.append(f"at most {spec['max']:g}{unit}")
    text = " and ".join(bounds)
    if "statistic" in spec:
        text = f"{spec['statistic']} {text} over {spec['samples']} samples"
    if spec.get("stretch"):
        text += " (stretch)"
    return text


def read_table(path):
    statuses = {}
    for line in path.read_text().splitlines()[2:]:
        cells = [cell.strip() for cell in line.strip().strip("|").split("|")]
        if len(cells) == 8:
            statuses[cells[0]] = cells[7]
    return statuses


def read_values(path):
    with path.open(newline="") as stream:
        return {record["row"]: record for record in csv.DictReader(stream)}


def read_log(path, corner, benches):
    figures, failures, reasons = {}, {}, {}
    figure_list = re.compile(r"^(\w+=\S+)(, \w+=\S+)*$")
    for line in path.read_text().splitlines():
        bench_line = re.match(rf"^(\w+) {re.escape(corner)}: (.*)$", line)
        if bench_line and bench_line.group(1) in benches:
            bench, rest = bench_line.groups()
            if figure_list.match(rest):
                for pair in rest.split(", "):
                    name, value = pair.split("=")
                    figures[f"{bench}.{name}"] = value
            else:
                failures[bench] = rest
            continue
        row_line = re.match(r"^row (\w+), ([^:]+): (.*)$", line)
        if row_line:
            reasons[row_line.group(1)] = (row_line.group(2), row_line.group(3))
    return figures, failures, reasons


class Notes:
    def __init__(self):
        self.texts = []

    def mark(self, text):
        text = text.replace(f"{Path.cwd()}/", "")
        if text not in self.texts:
            self.texts.append(text)
        return f"[{self.texts.index(text) + 1}]"


def crossing_results(folder, corner, configuration, rows, notes):
    benches = {bench["name"] for bench in configuration["bench"]}
    log = folder / f"{corner}.log"
    spec_folder = folder / corner / "spec"
    if not log.exists():
        missing = "no run " + notes.mark(f"{corner}: no run was made (no {log.name}).")
        return {spec["figure"]: missing for spec in rows}, {figure: missing for figure, *_ in LEVELS}, None

    figures, failures, reasons = read_log(log, corner, benches)
    if not (spec_folder / "values.csv").exists():
        last = log.read_text().strip().splitlines()[-1:] or ["empty log"]
        missing = "no run " + notes.mark(f"{corner}: signoff left no figures ({last[0]}).")
        return {spec["figure"]: missing for spec in rows}, {figure: missing for figure, *_ in LEVELS}, None

    values = read_values(spec_folder / "values.csv")
    statuses = read_table(spec_folder / "table.md")
    netlists = {record["netlist"] for record in values.values()}

    cells = {}
    for spec in rows:
        name, figure = spec["name"], spec["figure"]
        bench = figure.split(".")[0]
        status = statuses.get(spec.get("about", name), "")
        if name in values:
            value = f"{float(values[name]['value']):.3g}"
            cells[figure] = value if status.startswith("met") else f"**{value}** {status}"
        elif bench in failures:
            cells[figure] = "failed " + notes.mark(f"{corner}, {bench}: {failures[bench]}")
        elif name in reasons:
            state, reason = reasons[name]
            cells[figure] = f"{state} " + notes.mark(f"{corner}, {name}: {reason}")
        elif figure in figures:
            # rows with mismatch samples are left out of a run without samples, so the nominal figure stands unjudged
            cells[figure] = f"{figures[figure]} (nominal, not judged)"
        else:
            cells[figure] = "no figure " + notes.mark(f"{corner}, {name}: neither a figure nor a reason in {log.name}")

    levels = {}
    for figure, *_ in LEVELS:
        bench = figure.split(".")[0]
        if figure in figures:
            levels[figure] = figures[figure]
        elif bench in failures:
            levels[figure] = "failed " + notes.mark(f"{corner}, {bench}: {failures[bench]}")
        else:
            levels[figure] = "not printed " + notes.mark(f"{corner}, {bench}: {figure} was not printed")
    return cells, levels, netlists


def list_table(header, widths, lines):
    text = [".. list-table::", "   :header-rows: 1", f"   :widths: {' '.join(map(str, widths))}", ""]
    for line in [header] + lines:
        text.append(f"   * - {line[0]}")
        text += [f"     - {cell}" for cell in line[1:]]
    return text + [""]


def corner_text(corner):
    supply = f"{corner['vdd']:g} V"
    passives = "nominal" if "res" not in corner else f"res {corner['res']}, cap {corner['cap']}"
    return [corner["process"], supply, f"{corner['temp']:g} C", passives]


def main():
    parser = argparse.ArgumentParser(description="write the table of the corner crossings from signoff's runs")
    parser.add_argument("folder", type=Path)
    parser.add_argument("corners", nargs="+")
    parser.add_argument("--output", type=Path, required=True)
    arguments = parser.parse_args()

    configuration = load_configuration(CONFIGURATION)
    corners = {corner["name"]: corner for corner in configuration["corner"]}
    rows = main_rows(configuration)
    benches = " ".join(bench["name"] for bench in configuration["bench"])
    commits = {}
    for corner in arguments.corners:
        commit_file = arguments.folder / f"{corner}.commit"
        commits[corner] = commit_file.read_text().strip() if commit_file.exists() else "unknown"
    if len(set(commits.values())) == 1:
        provenance = f"from the runs of commit {commits[arguments.corners[0]]}."
    else:
        provenance = "from runs of more than one commit: " + ", ".join(
            f"``{corner}`` at {commit}" for corner, commit in commits.items()) + "."
    drawn = sorted(cell["name"] for cell in configuration["cell"] if cell.get("layout"))

    notes = Notes()
    results = {}
    netlists = set()
    for corner in arguments.corners:
        cells, levels, kinds = crossing_results(arguments.folder, corner, configuration, rows, notes)
        results[corner] = (cells, levels)
        netlists |= kinds or set()
    source = " and ".join(sorted(netlists)) or "no netlist"

    text = [
        "Corner crossings",
        "================",
        "",
        ".. generated by make crossings from crossings/table.py, do not edit",
        "",
        "The column is judged at tt, ss_cold and ff_hot. The specification's supply and temperature",
        "ranges (1.62 to 1.98 V, -20 to 85 C) also allow the crossings below, at which every bench of",
        f"the column configuration ({', '.join(benches.split())}) was run once.",
        "Resistors and capacitors are nominal where the table gives no corner for them.",
        "",
    ]
    text += list_table(
        ["Crossing", "Process", "Supply", "Temperature", "Resistors and capacitors", "Case"],
        [16, 8, 8, 10, 18, 40],
        [[f"``{name}``", *corner_text(corners[name]), PURPOSES.get(name, "")] for name in arguments.corners],
    )
    text += [
        "Results",
        "-------",
        "",
        f"This file is generated by ``make crossings`` (crossings/table.py) {provenance}",
        f"Each crossing is one ``signoff sim crossings/zebcolumn.toml {benches} --corner NAME --samples 0``",
        f"run, so every figure is from a nominal run without mismatch samples. signoff labels the figures",
        f"{source}, after the column's undrawn blocks, while "
        + (" and ".join(drawn) + " is simulated from its extracted layout." if drawn else "no block has a layout."),
        "The status of every figure against the specification's limit is signoff's own. A figure that",
        "signoff found met is given alone, and any other is given in bold with signoff's status. The offset",
        "bench gives its nominal offset only, because the specification's row is a sigma over mismatch",
        "samples. A run that gave no figure carries a note with the reason that signoff printed.",
        "",
    ]
    text += list_table(
        ["Figure", "Limit", *[f"``{corner}``" for corner in arguments.corners]],
        [18, 14, *[9] * len(arguments.corners)],
        [[f"``{spec['figure']}``", limit_text(spec), *[results[corner][0][spec["figure"]] for corner in arguments.corners]]
         for spec in rows],
    )
    text += [
        "Column level and headroom",
        "-------------------------",
        "",
        "The lowest column level must stay at or above 0.15 V, where the weak-inversion load has lost",
        "under 0.1 % of its current, and each follower current source must keep its Vsd at least 50 mV",
        "above its Vdsat at the dark level. Both bounds are set in zebcolumn architecture (Levels and",
        "headroom), and the figures below are printed by the benches of the same runs without a judgement.",
        "",
    ]
    text += list_table(
        ["Figure", "Unit", "Bound", *[f"``{corner}``" for corner in arguments.corners]],
        [22, 5, 9, *[9] * len(arguments.corners)],
        [[f"{label} (``{figure}``)", unit, bound, *[results[corner][1].get(figure, "no run") for corner in arguments.corners]]
         for figure, label, unit, bound in LEVELS],
    )
    if notes.texts:
        text += ["Runs without a figure", "---------------------", ""]
        text += [f"{index}. {note}" for index, note in enumerate(notes.texts, 1)]
        text += [""]
        text += ["Each run's deck and log are in ``build/crossings/CORNER/spec/BENCH/CORNER``.", ""]

    arguments.output.write_text("\n".join(text).rstrip() + "\n")


if __name__ == "__main__":
    main()
