#!/usr/bin/env python3
# ---------------------------------------------------------------
# records.py  long records of the model, written to doc/
# ---------------------------------------------------------------

import argparse
import concurrent.futures
import datetime
import json
import os
import re
import shutil
import subprocess
import sys
import time
import tomllib

ROOT       = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
BUILD      = os.path.join("build", "model", "records")
DOCUMENT   = os.path.join("doc", "model_records.rst")
STAND_IN   = os.path.join("tests", "cases", "model_params.txt")
LIMITS     = os.path.join("signoff", "ldo.limits.toml")
BASE_STEP  = 5e-10
RECORDS    = ("sweep", "trim", "steps")
TITLES     = {"sweep": "Supply rejection from 10 Hz to 100 MHz",
              "trim":  "C_B trim at each corner",
              "steps": "Load steps"}

SWEEP_FREQUENCIES = [mantissa * 10.0 ** exponent
                     for exponent in range(1, 8) for mantissa in (1, 2, 5)] + [1e8]
CHECK_FREQUENCIES = [1e5, 1e6]
CHECK_LIMIT_DB    = 0.1
SWEEP_AMPLITUDE   = 0.1e-3
LARGE_AMPLITUDE   = 10e-3
LARGE_FREQUENCY   = 20e6
CB_CODES          = range(8)
WORKERS           = {1: "one run", 2: "two runs"}
LOAD_LOW          = 50e-6
RIPPLE_LIMIT_MV   = 1.0
LOAD_STEPS        = [(1, 1e-3), (1, 5e-3), (1, 20e-3), (0, 0.5e-3), (0, 1e-3), (0, 2e-3)]


# ---------------------------------------------------------------
# Parameter files
# ---------------------------------------------------------------

def corners_and_supplies():
    with open(LIMITS, "rb") as handle:
        limits = tomllib.load(handle)
    corners = [corner["name"] for corner in limits["corner"]]
    row = next(spec for spec in limits["spec"] if spec["name"] == "model_psr")
    return corners, [float(vdd) for vdd in row["at"]["vdd"]]


def parameter_file(run, corner, vin):
    return os.path.join(run, f"{corner}_vdd_{vin}", "model_params.txt")


# Documents never name a file by a machine's absolute path. A run folder
# outside this checkout is taken from its own checkout's build folder,
# and failing that the file is named under "<run folder>".
def shown_path(path):
    if not os.path.isabs(path):
        return os.path.normpath(path)
    real = os.path.realpath(path)
    if os.path.commonpath([real, os.path.realpath(ROOT)]) == os.path.realpath(ROOT):
        return os.path.relpath(real, os.path.realpath(ROOT))
    parts = os.path.normpath(path).split(os.sep)
    if "build" in parts:
        start = len(parts) - 1 - parts[::-1].index("build")
        return os.path.join(*parts[start:])
    return os.path.join("<run folder>", *parts[-2:])


def shown_command(command):
    return re.sub(r"\+params=(\S+)", lambda match: "+params=" + shown_path(match.group(1)), command)


def describe_file(path, run_label=""):
    with open(path, "rb") as handle:
        text = handle.read()
    with open(STAND_IN, "rb") as handle:
        stand_in = handle.read() == text
    date = datetime.date.fromtimestamp(os.path.getmtime(path)).isoformat()
    return {"path": path, "date": date, "stand_in": stand_in, "run": run_label}


# ---------------------------------------------------------------
# Model runs
# ---------------------------------------------------------------

def step_text(step):
    return f"{step:.6g}"


compiled = set()


def compile_top(top, step):
    binary = os.path.join(BUILD, "bin", f"{top}_{step_text(step)}")
    if binary not in compiled:
        os.makedirs(os.path.dirname(binary), exist_ok=True)
        subprocess.run(["iverilog", "-g2012", f"-P{top}.DT={step_text(step)}", "-o", binary,
                        "model/ldo.sv", f"model/{top}.sv"], check=True)
        compiled.add(binary)
    return binary


def run_model(job):
    command = ["vvp", "-n", job["binary"], "+params=" + job["params"]]
    command += [f"+{name}={value}" for name, value in job["args"].items()]
    shown = [f"{job['top']} DT={step_text(job['step'])}"] + command[3:]
    result = {"command": shown_command(" ".join(shown)), "values": {}, "error": "", "warnings": []}
    try:
        finished = subprocess.run(command, capture_output=True, text=True, timeout=1800)
    except subprocess.TimeoutExpired:
        result["error"] = "no answer after 1800 s"
        return result
    output = finished.stdout + finished.stderr
    for line in output.splitlines():
        match = re.match(r"^(model_\w+) = (\S+)$", line)
        if match:
            result["values"][match.group(1)] = float(match.group(2))
        elif "warning" in line:
            result["warnings"].append(line.strip())
    missing = [name for name in job["expect"] if name not in result["values"]]
    values = result["values"]
    unsettled = [f"{values[f'model_ripple_{load}_mv']:.1f} mV peak to peak over the last 5 us "
                 f"at the {load} load" for load in ("high", "low")
                 if values.get(f"model_ripple_{load}_mv", 0.0) > RIPPLE_LIMIT_MV]
    if finished.returncode == 0 and not missing and unsettled:
        result["error"] = (f"VOUT did not settle, {' and '.join(unsettled)} (undershoot "
                           f"{values['model_undershoot_mv']:.1f} mV, overshoot "
                           f"{values['model_overshoot_mv']:.1f} mV)")
    if finished.returncode != 0 or missing:
        messages = [re.sub(r"^.*?(?=(ldo|psr_run|step_run): )", "", line.strip())
                    for line in output.splitlines() if re.search(r"(ldo|psr_run|step_run): ", line)]
        reason = messages[-1] if messages else f"exit code {finished.returncode}"
        if not messages and missing:
            reason += ", no " + ", ".join(missing)
        result["error"] = reason
    return result


def run_all(jobs, workers):
    for job in jobs:
        job["binary"] = compile_top(job["top"], job["step"])
    with concurrent.futures.ThreadPoolExecutor(max_workers=workers) as pool:
        results = list(pool.map(run_model, jobs))
    for job, result in zip(jobs, results):
        job.update(result)
        del job["binary"]
        if job["error"]:
            print(f"failed  {job['command']}: {job['error']}", flush=True)
    return jobs


# Sweep records written before the amplitude was kept ran the small sine
# throughout.
def amplitude(job):
    return job.get("amp", SWEEP_AMPLITUDE)


def psr_job(params, vin, freq, code, step, amp=10e-3):
    return {"top": "psr_run", "step": step, "params": params,
            "args": {"vin": vin, "iload": 20e-3, "mode": 1, "trim_cb": code, "freq": freq,
                     "amp": amp},
            "expect": ["model_psr_db", "model_vout_v"],
            "vin": vin, "freq": freq, "code": code, "amp": amp}


# ---------------------------------------------------------------
# Records
# ---------------------------------------------------------------
# Up to 1 MHz the step is a thousandth of the period and above it a
# hundredth. Finer steps moved the rejection of the test parameters by
# less than 0.01 dB at 10 Hz, 100 kHz, 1 MHz, 10 MHz and 100 MHz.

def sweep_step(freq):
    return float(step_text(1.0 / (freq * (1000 if freq <= 1e6 else 100))))


def record_sweep(run, corners, supplies, corner):
    files = {vin: parameter_file(run, corner, vin) for vin in supplies}
    jobs = [psr_job(files[vin], vin, freq, code, sweep_step(freq), SWEEP_AMPLITUDE)
            for vin in supplies for freq in SWEEP_FREQUENCIES for code in CB_CODES]
    jobs += [psr_job(files[vin], vin, freq, code, BASE_STEP, SWEEP_AMPLITUDE)
             for vin in supplies for freq in CHECK_FREQUENCIES for code in CB_CODES]
    jobs += [psr_job(files[vin], vin, LARGE_FREQUENCY, code, sweep_step(LARGE_FREQUENCY),
                     LARGE_AMPLITUDE)
             for vin in supplies for code in CB_CODES]
    return {"corner": corner, "files": {f"{corner}_vdd_{vin}": files[vin] for vin in supplies},
            "jobs": jobs}


def record_trim(run, corners, supplies):
    files = {f"{corner}_vdd_{vin}": parameter_file(run, corner, vin)
             for corner in corners for vin in supplies}
    jobs = []
    for label, path in files.items():
        for code in CB_CODES:
            job = psr_job(path, 1.8, 1e5, code, BASE_STEP)
            job["file"] = label
            jobs.append(job)
    return {"files": files, "jobs": jobs}


def record_steps(run, corners, supplies):
    files = {f"{corner}_vdd_{vin}": parameter_file(run, corner, vin)
             for corner in corners for vin in supplies}
    jobs = []
    for label, path in files.items():
        vin = float(label.rsplit("_", 1)[1])
        for mode, high in LOAD_STEPS:
            jobs.append({"top": "step_run", "step": BASE_STEP, "params": path,
                         "args": {"vin": vin, "mode": mode, "low": LOAD_LOW, "high": high,
                                  "edge": 1e-6, "hold": 20e-6},
                         "expect": ["model_undershoot_mv", "model_overshoot_mv",
                                    "model_ripple_high_mv", "model_ripple_low_mv"],
                         "file": label, "mode": mode, "high": high})
    return {"files": files, "jobs": jobs}


# ---------------------------------------------------------------
# Document
# ---------------------------------------------------------------

def table(header, rows, widths=None):
    lines = [".. list-table::", "   :header-rows: 1"]
    if widths:
        lines.append("   :widths: " + " ".join(str(width) for width in widths))
    lines.append("")
    for row in [header] + rows:
        lines.append("   * - " + str(row[0]))
        lines += ["     - " + str(cell) for cell in row[1:]]
    return lines + [""]


def heading(text, mark):
    return [text, mark * len(text), ""]


def paragraph(text):
    words, lines, line = text.split(), [], ""
    for word in words:
        if line and len(line) + 1 + len(word) > 74:
            lines.append(line)
            line = word
        else:
            line = f"{line} {word}" if line else word
    return lines + [line, ""]


def frequency_text(freq):
    for scale, unit in ((1e6, "MHz"), (1e3, "kHz"), (1.0, "Hz")):
        if freq >= scale:
            return f"{freq / scale:g} {unit}"


def step_label(step):
    for scale, unit in ((1e-6, "us"), (1e-9, "ns"), (1e-12, "ps")):
        if step >= scale:
            return f"{step / scale:g} {unit}"


def minutes(seconds):
    return f"{seconds / 60:.1f} min"


class Failures:
    def __init__(self):
        self.items = []

    def cell(self, job, text):
        if not job["error"]:
            return text
        if job not in self.items:
            self.items.append(job)
        return f"failed ({self.items.index(job) + 1})"


def file_rows(record):
    rows = []
    for label, info in record["files"].items():
        corner, vin = label.rsplit("_vdd_", 1)
        rows.append([corner, f"{vin} V", f"``{shown_path(info['path'])}``", info["date"]])
    return rows


def sweep_section(number, record, failures):
    corner = record["corner"]
    lines = heading(f"{number}. {TITLES['sweep']}", "-")
    lines += paragraph(
        f"The rejection is 20 log10 of the VOUT amplitude over a {SWEEP_AMPLITUDE * 1e3:g} mV "
        "supply sine, taken by psr_run in full mode at 20 mA and output code 8. The sine is "
        "small, so the figures are those of the model linearized at its operating point, as "
        "the transistor figures of the sign-off benches are. "
        f"The parameter file of corner "
        f"{corner} at each VIN is used at that VIN. A step of 0.5 ns would need 2e8 steps "
        "for one period at 10 Hz, so the step is scaled to the frequency. Up to 1 MHz it is "
        "a thousandth of the period and above 1 MHz a hundredth. The model can take such "
        "steps because its trapezoidal rule is A-stable, and for a small sine it errs mainly "
        "by warping the frequency. "
        f"This record took {minutes(record['seconds'])} with {WORKERS[record['workers']]} at a time.")
    lines += paragraph("The files used are given below.")
    lines += table(["Corner", "VIN", "Parameter file", "Date"], file_rows(record))

    sweep = [job for job in record["jobs"] if job["step"] == sweep_step(job["freq"])
             and amplitude(job) == SWEEP_AMPLITUDE]
    for vin in sorted({job["vin"] for job in sweep}):
        lines += paragraph(f"The rejection in dB at VIN {vin} V and each C_B code is "
                           "given below, with the step of each frequency.")
        rows = []
        for freq in SWEEP_FREQUENCIES:
            row = [frequency_text(freq), step_label(sweep_step(freq))]
            for code in CB_CODES:
                job = next(job for job in sweep if job["vin"] == vin and job["freq"] == freq
                           and job["code"] == code)
                row.append(failures.cell(job, f"{job['values'].get('model_psr_db', 0):.2f}"))
            rows.append(row)
        lines += table(["Frequency", "Step"] + [f"Code {code}" for code in CB_CODES], rows)
        ran = [job for job in sweep if job["vin"] == vin and not job["error"]]
        if ran:
            top = max(ran, key=lambda job: job["values"]["model_psr_db"])
            lines += paragraph(
                f"At VIN {vin} V the highest figure is {top['values']['model_psr_db']:.2f} dB, "
                f"at {frequency_text(top['freq'])} and code {top['code']}.")

    lines += heading(f"{number}.1 Check of the scaled step", "~")
    check_rows, worst, compared = [], 0.0, 0
    for vin in sorted({job["vin"] for job in record["jobs"]}):
        for freq in CHECK_FREQUENCIES:
            row = [f"{vin} V", frequency_text(freq), step_label(sweep_step(freq))]
            for code in CB_CODES:
                pair = [job for job in record["jobs"] if job["vin"] == vin and job["freq"] == freq
                        and job["code"] == code and amplitude(job) == SWEEP_AMPLITUDE]
                scaled = next(job for job in pair if job["step"] == sweep_step(freq))
                base = next(job for job in pair if job["step"] == BASE_STEP)
                if scaled["error"] or base["error"]:
                    failed = scaled if scaled["error"] else base
                    row.append(failures.cell(failed, ""))
                    continue
                change = scaled["values"]["model_psr_db"] - base["values"]["model_psr_db"]
                worst = max(worst, abs(change))
                compared += 1
                row.append(f"{change:+.3f}" if round(change, 3) else "0.000")
            check_rows.append(row)
    verdict = "is within" if worst < CHECK_LIMIT_DB else "exceeds"
    lines += paragraph(
        "At 100 kHz and 1 MHz every code was also run at the model's usual 0.5 ns step. "
        "The table below gives the rejection at the scaled step minus that at 0.5 ns, in dB. "
        f"The largest change over the {compared} pairs that both ran is {worst:.3f} dB, "
        f"which {verdict} the {CHECK_LIMIT_DB} dB allowed. psr_run prints the rejection "
        "to 0.001 dB.")
    lines += table(["VIN", "Frequency", "Scaled step"] + [f"Code {code}" for code in CB_CODES],
                   check_rows)
    record["check_failed"] = worst >= CHECK_LIMIT_DB

    large = [job for job in record["jobs"] if amplitude(job) == LARGE_AMPLITUDE]
    if large:
        lines += heading(f"{number}.2 Large sine near the peak", "~")
        lines += paragraph(
            f"A {LARGE_AMPLITUDE * 1e3:g} mV sine at {frequency_text(LARGE_FREQUENCY)}, near the "
            "peak of the model's supply gain, is run at every code and VIN, so that the model is "
            "seen to settle with a large ripple there. The table below gives its rejection and, "
            f"in parentheses, its change from that of the {SWEEP_AMPLITUDE * 1e3:g} mV sine, in dB.")
        rows = []
        for vin in sorted({job["vin"] for job in large}):
            row = [f"{vin} V"]
            for code in CB_CODES:
                job = next(job for job in large if job["vin"] == vin and job["code"] == code)
                small = next((other for other in sweep if other["vin"] == vin and other["code"] == code
                              and other["freq"] == LARGE_FREQUENCY and not other["error"]), None)
                text = f"{job['values'].get('model_psr_db', 0):.2f}"
                if small and not job["error"]:
                    text += f" ({job['values']['model_psr_db'] - small['values']['model_psr_db']:+.2f})"
                row.append(failures.cell(job, text))
            rows.append(row)
        lines += table(["VIN"] + [f"Code {code}" for code in CB_CODES], rows)
    return lines


def trim_section(number, record, failures):
    lines = heading(f"{number}. {TITLES['trim']}", "-")
    lines += paragraph(
        "The trim procedure of the benches chooses the C_B code of lowest rejection at "
        "100 kHz, VIN 1.8 V, 20 mA and full mode. It is repeated here on the model with the "
        "parameter file of each corner, written by the model bench at VIN 1.6 V and at 2.0 V, "
        "at the 0.5 ns step of the model bench. "
        f"This record took {minutes(record['seconds'])} with {WORKERS[record['workers']]} at a time.")
    lines += paragraph("The files used are given below.")
    lines += table(["Corner", "VIN", "Parameter file", "Date"], file_rows(record))
    lines += paragraph("The rejection in dB of each code and the code chosen are given below.")
    rows = []
    for label in record["files"]:
        corner, vin = label.rsplit("_vdd_", 1)
        jobs = [job for job in record["jobs"] if job["file"] == label]
        row = [corner, f"{vin} V"]
        for job in jobs:
            row.append(failures.cell(job, f"{job['values'].get('model_psr_db', 0):.2f}"))
        ran = [job for job in jobs if not job["error"]]
        if ran:
            best = min(ran, key=lambda job: job["values"]["model_psr_db"])
            chosen = str(best["code"])
            if len(ran) < len(jobs):
                chosen += " of those that ran"
        else:
            chosen = "none"
        rows.append(row + [chosen])
    lines += table(["Corner", "Block runs at"] + [f"Code {code}" for code in CB_CODES]
                   + ["Chosen"], rows)
    return lines


def steps_section(number, record, failures):
    lines = heading(f"{number}. {TITLES['steps']}", "-")
    lines += paragraph(
        "The load is stepped from 50 uA up to each load below and back, with linear edges of "
        "1 us and 20 us of hold after each edge, at output code 8 and C_B code 4. Each "
        "parameter file is run at the VIN at which it was written, with step_run at a step of "
        "0.5 ns. The undershoot is taken from the level at 50 uA before the rising edge, "
        "and the overshoot from the level at the high load before the falling edge. "
        f"A run whose VOUT spreads by more than {RIPPLE_LIMIT_MV:g} mV over the last 5 us "
        "of either hold has not settled and is counted as failed. "
        f"This record took {minutes(record['seconds'])} with {WORKERS[record['workers']]} at a time.")
    lines += paragraph("The files used are given below.")
    lines += table(["Corner", "VIN", "Parameter file", "Date"], file_rows(record))
    labels = list(record["files"])
    for name, key in (("undershoot", "model_undershoot_mv"), ("overshoot", "model_overshoot_mv")):
        lines += paragraph(f"The {name} in mV of each step and parameter file is given below.")
        rows = []
        for mode, high in LOAD_STEPS:
            row = ["full" if mode else "low power", f"{high * 1e3:g} mA"]
            for label in labels:
                job = next(job for job in record["jobs"] if job["file"] == label
                           and job["mode"] == mode and job["high"] == high)
                row.append(failures.cell(job, f"{job['values'].get(key, 0):.1f}"))
            rows.append(row)
        header = ["Mode", "Step to"] + [label.replace("_vdd_", " ") + " V" for label in labels]
        lines += table(header, rows)
    return lines


def write_document(results):
    sources = {}
    for record in results.values():
        for info in record["files"].values():
            folder = os.path.dirname(os.path.dirname(shown_path(info["path"])))
            sources.setdefault((info.get("run", ""), folder), set()).add(info["date"])
    origin = "; ".join(f"{run + ' in ' if run else ''}{folder}, dated {' to '.join(sorted({min(dates), max(dates)}))}"
                       for (run, folder), dates in sorted(sources.items()))

    lines = [f".. Generated by model/records.py from the parameter files of {origin}.",
             ".. ---------------------------------------------------------------",
             ".. model_records.rst  long records of the real-number model",
             ".. ---------------------------------------------------------------",
             ""]
    lines += heading("Records of the real-number model", "=")
    lines += heading("1. Parameter files", "-")
    lines += paragraph(
        "These records run the real-number model on the parameter files that the model "
        "bench of the sign-off configuration writes for each corner and VIN, one file a run "
        "at <run folder>/<corner>_vdd_<VIN>/model_params.txt. They take too long for CI and "
        "are made with the targets given in section 5.")
    stand_in = [info["path"] for record in results.values() for info in record["files"].values()
                if info["stand_in"]]
    if stand_in:
        lines += paragraph(
            f"No block run had written a parameter file when these figures were taken. Every "
            f"file used here is a copy of {STAND_IN}, the estimated parameter set of the tests, "
            "placed in the folder of each corner as a stand-in. The corners therefore differ "
            "only by VIN, and no figure here describes the circuit at a corner.")

    failures = Failures()
    sections = {"sweep": sweep_section, "trim": trim_section, "steps": steps_section}
    number = 2
    for name in RECORDS:
        if name in results:
            lines += sections[name](number, results[name], failures)
        else:
            lines += heading(f"{number}. {TITLES[name]}", "-")
            lines += paragraph("This record has not been run since build/ was last cleaned.")
        number += 1

    lines += heading(f"{number}. Use", "-")
    lines += paragraph(
        "MODEL_RUN names the folder of the run and defaults to build/signoff/ldo/spec/model. "
        "The option --run-label of model/records.py names the run that wrote that folder in "
        "the first line of this document. "
        "A target stops before any model run when a parameter file is missing. It writes this "
        "document from the results under build/model/records and ends with an error when any "
        "run failed.")
    lines += paragraph("The targets are listed below.")
    lines += table(["Target", "Record"],
                   [["``make model-records``", "all three records"],
                    ["``make model-sweep``", "rejection from 10 Hz to 100 MHz"],
                    ["``make model-trim``", "C_B trim at each corner"],
                    ["``make model-steps``", "load steps"],
                    ["``make model-stand-in``", "stand-in parameter files under build/model/stand_in"]])
    number += 1

    lines += heading(f"{number}. Failures", "-")
    notes = [(record, job) for record in results.values() for job in record["jobs"] if job["warnings"]]
    if failures.items:
        lines += paragraph("The runs that failed are listed below, numbered as in the tables.")
        lines += table(["No.", "Run", "Message"],
                       [[index + 1, f"``{shown_command(job['command'])}``", job["error"]]
                        for index, job in enumerate(failures.items)])
    else:
        lines += paragraph("Every run of the records above finished and printed its figures.")
    if any(record.get("check_failed") for record in results.values()):
        lines += paragraph("The scaled step of section 2 changed the rejection by 0.1 dB or more.")
    if notes:
        lines += paragraph("The runs below finished with a warning.")
        lines += table(["Run", "Warning"], [[f"``{shown_command(job['command'])}``", "; ".join(job["warnings"])]
                                            for record, job in notes])

    with open(DOCUMENT, "w") as handle:
        handle.write("\n".join(lines).rstrip("\n") + "\n")
    return bool(failures.items) or any(record.get("check_failed") for record in results.values())


# ---------------------------------------------------------------
# Main
# ---------------------------------------------------------------

def main():
    parser = argparse.ArgumentParser(description="long records of the real-number model")
    parser.add_argument("run", help="folder of the run holding <corner>_vdd_<VIN>/model_params.txt")
    parser.add_argument("records", nargs="*", help="sweep, trim or steps, every record if none")
    parser.add_argument("--corner", default="tt", help="corner of the rejection sweep")
    parser.add_argument("--jobs", type=int, default=2, choices=(1, 2))
    parser.add_argument("--run-label", default="",
                        help="the run that wrote the parameter files, by its date and command")
    parser.add_argument("--stand-in", action="store_true",
                        help="fill the run folder with copies of the test parameters and stop")
    options = parser.parse_args()
    os.chdir(ROOT)
    corners, supplies = corners_and_supplies()

    if options.stand_in:
        for corner in corners:
            for vin in supplies:
                path = parameter_file(options.run, corner, vin)
                os.makedirs(os.path.dirname(path), exist_ok=True)
                shutil.copyfile(STAND_IN, path)
                print(f"wrote {path}")
        return

    unknown = [name for name in options.records if name not in RECORDS]
    if unknown:
        parser.error(f"unknown record {', '.join(unknown)}, expected sweep, trim or steps")
    options.records = options.records or list(RECORDS)

    plans = {}
    for name in options.records:
        if name == "sweep":
            plans[name] = record_sweep(options.run, corners, supplies, options.corner)
        elif name == "trim":
            plans[name] = record_trim(options.run, corners, supplies)
        else:
            plans[name] = record_steps(options.run, corners, supplies)

    missing = sorted({path for plan in plans.values() for path in plan["files"].values()
                      if not os.path.isfile(path)})
    if missing:
        for path in missing:
            print(f"records.py: missing parameter file {path}", file=sys.stderr)
        sys.exit(1)

    os.makedirs(BUILD, exist_ok=True)
    for name, plan in plans.items():
        print(f"record {name}: {len(plan['jobs'])} runs", flush=True)
        start = time.monotonic()
        run_all(plan["jobs"], options.jobs)
        plan["seconds"] = time.monotonic() - start
        plan["workers"] = options.jobs
        plan["files"] = {label: describe_file(path, options.run_label) for label, path in plan["files"].items()}
        with open(os.path.join(BUILD, name + ".json"), "w") as handle:
            json.dump(plan, handle, indent=1)
        print(f"record {name}: {plan['seconds']:.0f} s", flush=True)

    results = {}
    for name in RECORDS:
        path = os.path.join(BUILD, name + ".json")
        if os.path.exists(path):
            with open(path) as handle:
                results[name] = json.load(handle)
    failed = write_document(results)
    print(f"wrote {DOCUMENT}")
    if failed:
        print("records.py: some runs failed or a check was missed, see the document", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
