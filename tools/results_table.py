#!/usr/bin/env python3
# ---------------------------------------------------------------
# results_table.py  results tables from sign-off runs
# ---------------------------------------------------------------
import csv
import json
import pathlib
import sys
import tomllib

ROOT = pathlib.Path(__file__).resolve().parent.parent
TARGET = ROOT / "doc/results.md"
CHARACTERISTICS = ROOT / "doc/characteristics.rst"
CORNERS = ["tt", "slow_cold", "fast_hot"]


def spec_rows(config):
    data = tomllib.loads((ROOT / config).read_text())
    rows = []
    for include in [data.get("include")] if isinstance(data.get("include"), str) else data.get("include", []):
        rows += spec_rows(include)
    return rows + data.get("spec", [])


def number(value):
    return "%.4g" % value


def worst(values, row):
    if "max" in row:
        return max(values)
    if "min" in row:
        return min(values)
    return max(values, key=abs)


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


def table(config, run):
    report = json.loads((run / "report.json").read_text())
    status = {item["name"]: item for item in report["checks"]["spec"]["items"]}
    values = {}
    for line in csv.DictReader((run / "spec/values.csv").open()):
        corner = line["where"].split()[0]
        group = "mismatch" if "sample" in line["where"] else corner
        values.setdefault(line["row"], {}).setdefault(group, []).append(
            (float(line["value"]), line["netlist"]))
    lines = [
        "| Row | Limit | tt | slow_cold | fast_hot | mismatch | model | Status |",
        "|---|---|---|---|---|---|---|---|",
    ]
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
    return report["verdict"], lines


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
    report = json.loads((run / "report.json").read_text())
    status = {item["name"]: item for item in report["checks"]["spec"]["items"]}
    values = {}
    for line in csv.DictReader((run / "spec/values.csv").open()):
        values.setdefault(line["row"], []).append((line["where"], float(line["value"])))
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


def main():
    if len(sys.argv) != 3:
        sys.exit("usage: results_table.py RUN_LABEL BUILD_DIR")
    label, build = sys.argv[1], pathlib.Path(sys.argv[2])
    out = [
        "# Results",
        "",
        "<!-- generated by tools/results_table.py -->",
        "",
        "These tables are written by tools/results_table.py from %s." % label,
        "",
    ]
    for config, name in [("signoff/ldo.toml", "ldo"), ("signoff/ldo_core.toml", "ldo_core")]:
        run = build / name
        if not (run / "report.json").is_file() or not (run / "spec/values.csv").is_file():
            sys.exit("error: no report or values in %s" % run)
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
    TARGET.write_text("\n".join(out))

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
    sheet += characteristics("signoff/ldo.toml", build / "ldo",
                             "core extracted, pass device and divider schematic")
    sheet += characteristics("signoff/ldo_core.toml", build / "ldo_core", "core extracted")
    CHARACTERISTICS.write_text("\n".join(sheet) + "\n")


main()
