#!/usr/bin/env python3
# ---------------------------------------------------------------
# results_table.py  results tables from sign-off runs
# ---------------------------------------------------------------
import csv
import json
import math
import pathlib
import re
import sys
import textwrap
import tomllib

ROOT            = pathlib.Path(__file__).resolve().parent.parent
TARGET          = ROOT / "doc/results.md"
CHARACTERISTICS = ROOT / "doc/characteristics.rst"
README          = ROOT / "README.md"
CORNERS         = ["tt", "slow_cold", "fast_hot"]
VERDICTS        = {"PASS", "OPEN", "PARTIAL", "FAIL", "ERROR"}

# configuration, run folder and netlist words of the datasheet
CONFIGS = [("signoff/ldo.toml",      "ldo",      "core extracted, pass device and divider schematic"),
           ("signoff/ldo_core.toml", "ldo_core", "core extracted")]

# README region
README_BEGIN = "<!-- results: begin, written by tools/results_table.py -->"
README_END   = "<!-- results: end -->"
MAIN_ROWS    = ["function", "ripple_low", "vout_trimmed_min", "vout_trimmed_max", "dropout_error", "psr_100k",
                "pm_full", "pm_low", "gate_peak_full", "gate_peak_low", "gate_loop_pm",
                "gate_loop_pm_low", "psr_peak", "psr_peak_low", "undershoot", "iq_full",
                "iq_low", "startup_full", "startup_low", "model_psr", "injection_gain"]
TABLE_HEADER = "| Row | Limit | tt | slow_cold | fast_hot | mismatch | model | Status |"


class ReportError(Exception):
    pass


# ---------------------------------------------------------------
# Configuration and run
# ---------------------------------------------------------------

def config_parts(config):
    path = ROOT / config
    if not path.is_file():
        raise ReportError("%s is missing" % config)
    data = tomllib.loads(path.read_text())
    included = data.get("include", [])
    parts = []
    for include in [included] if isinstance(included, str) else included:
        parts += config_parts(include)
    return parts + [data]


def spec_rows(config):
    return [row for data in config_parts(config) for row in data.get("spec", [])]


def read_run(run):
    report_path, values_path = run / "report.json", run / "spec/values.csv"
    for path in (report_path, values_path):
        if not path.is_file():
            raise ReportError("%s is missing" % path)
    try:
        report = json.loads(report_path.read_text())
        items = report["checks"]["spec"]["items"]
        status = {item["name"]: item for item in items}
        if report["verdict"] not in VERDICTS or not all(isinstance(item["status"], str) for item in items):
            raise ValueError("no verdict or item status")
    except (ValueError, KeyError, TypeError) as error:
        raise ReportError("%s is garbled: %s" % (report_path, error)) from None

    values = []
    with values_path.open(newline="") as stream:
        reader = csv.DictReader(stream)
        if not {"row", "where", "value", "netlist"} <= set(reader.fieldnames or []):
            raise ReportError("%s lacks the columns row, where, value and netlist" % values_path)
        for line_number, line in enumerate(reader, 2):
            try:
                value = float(line["value"])
            except (TypeError, ValueError):
                value = math.nan
            if not line["row"] or not line["where"] or not math.isfinite(value):
                raise ReportError("%s, line %d, is garbled" % (values_path, line_number))
            values.append({"row": line["row"], "where": line["where"], "value": value,
                           "netlist": line["netlist"]})
    return report["verdict"], status, values


def number(value):
    return "%.4g" % value


def margin(value, row):
    sides = [value - row["min"]] if "min" in row else []
    sides += [row["max"] - value] if "max" in row else []
    return min(sides) if sides else -abs(value)


def worst(values, row):
    return min(values, key=lambda value: margin(value, row))


def printed(run, bench, pattern, name):
    found = {}
    logs = sorted((run / "spec" / bench).glob(pattern + "/run.log"))
    logs += sorted((run / "spec" / bench).glob(pattern + "/command.log"))
    for log in logs:
        for line in log.read_text(errors="replace").splitlines():
            if line.startswith(name + " = "):
                found[log.parent.name] = float(line.split("=")[1])
    return found


def model_cell(run):
    cells = []
    for corner in CORNERS:
        found = [v for k, v in printed(run, "model", corner + "_*", "model_psr_db").items()
                 if "sample" not in k]
        cells.append(number(max(found)) if found else "none")
    return " / ".join(cells)


def limit(row):
    unit = row.get("unit", "")
    parts = []
    if "min" in row:
        parts.append("at least %s %s" % (number(row["min"]), unit))
    if "max" in row:
        parts.append("at most %s %s" % (number(row["max"]), unit))
    return ", ".join(parts).strip() or "reported"


# ---------------------------------------------------------------
# Results tables and characteristics
# ---------------------------------------------------------------

def table(config, run):
    verdict, status, points = read_run(run)
    values = {}
    for point in points:
        corner = point["where"].split()[0]
        group = "mismatch" if "sample" in point["where"] else corner
        values.setdefault(point["row"], {}).setdefault(group, []).append(
            (point["value"], point["netlist"]))
    lines = [TABLE_HEADER, "|---|---|---|---|---|---|---|---|"]
    for row in spec_rows(config):
        name = row["name"]
        cells = []
        for group in CORNERS + ["mismatch"]:
            found = values.get(name, {}).get(group)
            cells.append(number(worst([v for v, _ in found], row)) if found else "")
        item = status.get(name)
        if "min" not in row and "max" not in row:
            state = "reported"
        elif row.get("stretch"):
            met = all(row.get("min", -1e300) <= v <= row.get("max", 1e300)
                      for found in values.get(name, {}).values() for v, _ in found)
            state = "stretch, " + ("met" if met else "missed") if values.get(name) else "not run"
        elif item is None:
            state = "not run"
        elif item["status"] == "pass":
            state = "met"
        elif "pending" in item:
            state = "open"
        else:
            state = item["status"]
        model = model_cell(run) if name == "psr_100k" and (run / "spec/model").is_dir() else ""
        lines.append("| %s | %s | %s | %s | %s |" % (name, limit(row), " | ".join(cells), model, state))
    return verdict, lines


def code_table(run):
    lines = [
        "| VIN | " + " | ".join("code %d" % k for k in range(8)) + " | quiet |",
        "|---" * 10 + "|",
    ]
    for vdd in ["1.6", "2.0"]:
        pattern = "tt_vdd_" + vdd
        cells = []
        for name in ["psr_cb%d_100k_db" % k for k in range(8)] + ["psr_quiet_100k_db"]:
            found = printed(run, "psr", pattern, name)
            cells.append(number(found[pattern]) if pattern in found else "none")
        lines.append("| %s V | %s |" % (vdd, " | ".join(cells)))
    return lines


def characteristics(config, run, source):
    _, status, points = read_run(run)
    values = {}
    for point in points:
        values.setdefault(point["row"], []).append((point["where"], point["value"]))
    lines = []
    for row in spec_rows(config):
        found = values.get(row["name"])
        if not found:
            cells = ["", "", ""]
        else:
            typical = [v for where, v in found if where.split()[0] == "tt" and "sample" not in where]
            every = [v for _, v in found]
            cells = [number(min(every)), number(worst(typical, row)) if typical else "", number(max(every))]
        item = status.get(row["name"])
        if "min" not in row and "max" not in row:
            state = "reported"
        elif row.get("stretch"):
            state = "stretch goal"
        elif item is None:
            state = "not run"
        else:
            state = "met" if item["status"] == "pass" else "open"
        lines += ["   * - %s" % row["name"], "     - %s" % limit(row)]
        lines += ["     - %s" % cell for cell in cells]
        lines += ["     - %s" % row.get("unit", ""), "     - %s" % source, "     - %s" % state]
    return lines


def results_text(label, build, configs):
    out = [
        "# Results",
        "",
        "<!-- generated by tools/results_table.py -->",
        "",
        "These tables are written by tools/results_table.py from %s." % label,
        "",
    ]
    for config, name, _ in configs:
        run = build / name
        verdict, lines = table(config, run)
        out += [
            "## %s, verdict %s" % (config, verdict),
            "",
            "Each figure is the worst of the row's points at that corner, and the",
            "mismatch column the worst of its samples at tt. The unit is the row's.",
            "",
        ] + lines + [""]
        if name == "ldo":
            out += [
                "The model column gives the real-number model's rejection at 100 kHz",
                "(tt / slow_cold / fast_hot, the worse of VIN 1.6 and 2.0 V), from",
                "the model bench of the same run. The rejection at 100 kHz, 20 mA and",
                "tt for each C_B code, and with the bank's plates held quiet, is",
                "given below in dB, from the psr bench of the same run.",
                "",
            ] + code_table(run) + [""]
    return "\n".join(out)


def characteristics_text(label, build, configs):
    sheet = [
        ".. generated by tools/results_table.py",
        "",
        "The figures below are from %s. Min and max are taken over the" % label,
        "three corners, every load, mode and supply point of the row and the",
        "ten mismatch samples, and typ is the worst point at tt without mismatch.",
        "",
        ".. list-table::",
        "   :header-rows: 1",
        "",
        "   * - Row",
        "     - Limit",
        "     - Min",
        "     - Typ",
        "     - Max",
        "     - Unit",
        "     - Netlist",
        "     - Status",
    ]
    for config, name, source in configs:
        sheet += characteristics(config, build / name, source)
    return "\n".join(sheet) + "\n"


# ---------------------------------------------------------------
# README table
# ---------------------------------------------------------------
# The README's rows are read back from doc/results.md as written above,
# so that the README and the results can never name different runs.

def parse_results(text):
    found = re.search(r"^These tables are written by tools/results_table\.py from (.+)\.$", text, re.M)
    if not found:
        raise ReportError("the results name no run")
    label, sections, current, inside = found.group(1), {}, None, False
    for line in text.splitlines():
        heading = re.match(r"^## (\S+), verdict (\S+)$", line)
        if heading:
            current = sections.setdefault(heading.group(1), {"verdict": heading.group(2), "rows": {}})
            inside = False
        elif current is not None and line == TABLE_HEADER:
            inside = True
        elif inside and not line.startswith("|"):
            inside = False
        elif inside and not line.startswith("|---"):
            cells = [cell.strip() for cell in line.strip().strip("|").split("|")]
            if len(cells) != 8 or not cells[0]:
                raise ReportError("the results line %r is garbled" % line)
            current["rows"][cells[0]] = dict(zip(["limit"] + CORNERS + ["mismatch", "model", "status"],
                                                 cells[1:]))
    if not sections:
        raise ReportError("the results hold no table")
    return label, sections


def cell_value(text, name, column):
    if text == "":
        return None
    try:
        value = float(text)
    except ValueError:
        raise ReportError("row %s, column %s, holds %r and no number" % (name, column, text)) from None
    if not math.isfinite(value):
        raise ReportError("row %s, column %s, holds %r and no number" % (name, column, text))
    return value


def drawn_cells(config):
    parts = config_parts(config)
    cells = [name for data in parts for name in data.get("library", {}).get("cells", [])]
    if any("layout" in data.get("library", {}) for data in parts):
        return cells, []
    drawn = [cell["name"] for data in parts for cell in data.get("cell", []) if "layout" in cell]
    return drawn, [name for name in cells if name not in drawn]


def netlist_words(config, row):
    drawn, _ = drawn_cells(config)
    words = " and ".join(drawn) + " extracted" if drawn else "schematic"
    return "model, " + words if row.get("figure", "").startswith("model.") else words


def readme_table(results, configs, rows=MAIN_ROWS):
    label, sections = parse_results(results)
    specs = {}
    for config, _, _ in configs:
        if config not in sections:
            raise ReportError("the results hold no table of %s" % config)
        for row in spec_rows(config):
            specs.setdefault(row["name"], (config, row))

    verdicts = " and ".join("%s for %s" % (sections[config]["verdict"], config) for config, _, _ in configs)
    intro = "The main rows are given below from the run of doc/results.md, %s, whose verdicts " \
            "were %s. The figure is the worst point of the row at its worst corner, and the " \
            "worst sample is the worst of the row's mismatch samples at tt." % (label, verdicts)
    lines = textwrap.wrap(intro, 72, break_on_hyphens=False) + [
        "",
        "| Row | Limit | Worst corner | Figure | Worst sample | Netlist | Status |",
        "|---|---|---|---|---|---|---|",
    ]
    for name in rows:
        if name not in specs:
            raise ReportError("main row %s is in no configuration" % name)
        config, row = specs[name]
        found = sections[config]["rows"].get(name)
        if found is None:
            raise ReportError("main row %s is not in the results of %s" % (name, config))
        unit = row.get("unit", "")

        corners = [(corner, cell_value(found[corner], name, corner)) for corner in CORNERS]
        corners = [(corner, value) for corner, value in corners if value is not None]
        if corners:
            corner, value = min(corners, key=lambda pair: margin(pair[1], row))
            cells = [corner, ("%s %s" % (number(value), unit)).strip()]
        else:
            cells = ["not run", ""]

        state = found["status"]
        spread = sections[config]["rows"].get(name + "_mismatch")
        sample = cell_value(spread["mismatch"] if spread else found["mismatch"], name, "mismatch")
        cells.append(("%s %s" % (number(sample), unit)).strip() if sample is not None else "not sampled")
        if spread and spread["status"] != state:
            state += ", samples " + spread["status"]

        lines.append("| " + " | ".join([name, limit(row)] + cells + [netlist_words(config, row), state]) + " |")

    schematic = sorted({name for config, _, _ in configs for name in drawn_cells(config)[1]})
    if schematic:
        note = "Every cell that the Netlist column does not name as extracted (%s) is simulated " \
               "from its schematic. A model row compares the real-number model with the " \
               "regulator on the same netlists." % ", ".join(schematic)
        lines += [""] + textwrap.wrap(note, 72, break_on_hyphens=False)
    return lines


def readme_text(text, lines):
    if text.count(README_BEGIN) != 1 or text.count(README_END) != 1 \
            or text.index(README_BEGIN) > text.index(README_END):
        raise ReportError("the README needs one line %s and one line %s after it" % (README_BEGIN, README_END))
    head, rest = text.split(README_BEGIN)
    tail = rest.split(README_END)[1]
    return head + "\n".join([README_BEGIN, ""] + lines + ["", README_END]) + tail


def documents(label, build, readme, configs=CONFIGS, rows=MAIN_ROWS):
    results = results_text(label, build, configs)
    sheet = characteristics_text(label, build, configs)
    return results, sheet, readme_text(readme, readme_table(results, configs, rows))


# ---------------------------------------------------------------
# Main
# ---------------------------------------------------------------

def main():
    arguments = sys.argv[1:]
    try:
        if arguments == ["--readme"]:
            if not TARGET.is_file():
                raise ReportError("%s is missing" % TARGET.relative_to(ROOT))
            README.write_text(readme_text(README.read_text(), readme_table(TARGET.read_text(), CONFIGS)))
            return
        if len(arguments) != 2:
            sys.exit("usage: results_table.py RUN_LABEL BUILD_DIR, or results_table.py --readme")
        results, sheet, readme = documents(arguments[0], pathlib.Path(arguments[1]), README.read_text())
    except ReportError as error:
        sys.exit("error: %s" % error)

    # written only once every run has been read
    TARGET.write_text(results)
    CHARACTERISTICS.write_text(sheet)
    README.write_text(readme)


if __name__ == "__main__":
    main()
