#!/usr/bin/env python3
# ---------------------------------------------------------------
# results_table_test.py  README table of the results generator
# ---------------------------------------------------------------
import pathlib
import shutil
import sys
import tempfile

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests/cases"
sys.path.insert(0, str(ROOT / "tools"))
import results_table  # noqa: E402

LABEL   = "the made-up run of the tests"
CONFIGS = [("tests/cases/results_ldo.toml",      "ldo",      "core extracted"),
           ("tests/cases/results_ldo_core.toml", "ldo_core", "core extracted")]
ROWS    = ["function", "vout_trimmed_min", "vout_trimmed_max", "psr_100k", "psr_peak", "pm_full",
           "gate_loop_pm", "iq_low", "startup_full", "model_psr", "injection_gain"]

failed = 0


def report(passed, name, reason=""):
    global failed
    if passed:
        print("pass  %s" % name)
    else:
        failed += 1
        print("FAIL  %s  %s" % (name, reason))


def generate(build, readme, rows=ROWS):
    return results_table.documents(LABEL, build, readme, CONFIGS, rows)


def refused(name, expected, action):
    try:
        action()
    except results_table.ReportError as error:
        report(expected in str(error), name, "stopped with '%s', expected '%s'" % (error, expected))
        return
    except Exception as error:
        report(False, name, "crashed with %s: %s" % (type(error).__name__, error))
        return
    report(False, name, "wrote the tables")


# one run folder of the cases with one file replaced
def planted_run(folder, case, target):
    build = pathlib.Path(folder) / "run"
    shutil.copytree(CASES / "results_run", build)
    shutil.copyfile(CASES / case, build / target)
    return build


readme = (CASES / "results_readme.md").read_text()
expected = (CASES / "results_readme_expected.md").read_text()
run = CASES / "results_run"

# README section
try:
    results, _, written = generate(run, readme)
except Exception as error:
    report(False, "readme_table", "stopped with %s: %s" % (type(error).__name__, error))
    results = None
else:
    if written == expected:
        report(True, "readme_table")
    else:
        got = written.splitlines()
        want = expected.splitlines()
        line = next((index for index, (a, b) in enumerate(zip(got, want)) if a != b), min(len(got), len(want)))
        report(False, "readme_table", "line %d differs from results_readme_expected.md: %r"
               % (line + 1, got[line] if line < len(got) else "end of text"))

    again = results_table.readme_text(written, results_table.readme_table(results, CONFIGS, ROWS))
    report(again == written, "readme_rewrite", "a second run changed the README")

# refusals
with tempfile.TemporaryDirectory() as folder:
    build = planted_run(folder, "results_report_garbled.json", "ldo/report.json")
    refused("garbled_report", "report.json is garbled", lambda: generate(build, readme))
with tempfile.TemporaryDirectory() as folder:
    build = planted_run(folder, "results_values_garbled.csv", "ldo/spec/values.csv")
    refused("garbled_values", "values.csv, line 3, is garbled", lambda: generate(build, readme))
with tempfile.TemporaryDirectory() as folder:
    build = pathlib.Path(folder)
    refused("absent_run", "report.json is missing", lambda: generate(build, readme))
refused("no_markers", "the README needs one line", lambda: generate(run, "# made-up IP\n"))
refused("unknown_row", "main row ring_full is in no configuration",
        lambda: generate(run, readme, ROWS + ["ring_full"]))
if results is not None:
    short = "\n".join(line for line in results.splitlines() if not line.startswith("| pm_full |"))
    refused("row_not_in_results", "main row pm_full is not in the results",
            lambda: results_table.readme_table(short, CONFIGS, ROWS))
    garbled = results.replace("| psr_peak | at most 0 dB | -2.1 |", "| psr_peak | at most 0 dB | -2.1 dB |")
    refused("garbled_results", "row psr_peak, column tt, holds '-2.1 dB'",
            lambda: results_table.readme_table(garbled, CONFIGS, ROWS))

print("results_table: %s" % ("every case passed" if failed == 0 else "%d case(s) failed" % failed))
sys.exit(1 if failed else 0)
