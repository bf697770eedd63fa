#!/usr/bin/env python3
# ---------------------------------------------------------------
# plots.py  datasheet curves from one signoff sim run
# ---------------------------------------------------------------
import datetime
import pathlib
import re
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

ROOT = pathlib.Path(__file__).resolve().parent.parent
FIGURES = ROOT / "doc/figures"


def columns(path):
    if not path.is_file():
        sys.exit("error: %s is missing" % path)
    rows = [[float(x) for x in line.split()] for line in path.read_text().splitlines() if line.strip()]
    if not rows:
        sys.exit("error: %s is empty" % path)
    return list(zip(*rows))


def folder(run, bench, *words):
    found = [p for p in (run / "spec" / bench).iterdir()
             if p.is_dir() and all(re.search("(^|_)%s(_|$)" % re.escape(w), p.name) for w in words)]
    if len(found) != 1:
        sys.exit("error: %d run folders of %s match %s" % (len(found), bench, words))
    return found[0]


def finish(figure, name, label):
    figure.text(0.99, 0.01, label, ha="right", va="bottom", fontsize=6, color="gray")
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    figure.savefig(FIGURES / name, dpi=110)
    plt.close(figure)


def rejection(run, label):
    figure, axes = plt.subplots(1, 2, figsize=(9, 3.6), sharey=True)
    for axis, vdd in zip(axes, ["1.6", "2.0"]):
        where = folder(run, "psr", "vdd_" + vdd)
        for code in range(8):
            freq, db = columns(where / ("psr_code%d.txt" % code))
            axis.semilogx(freq, db, linewidth=1, label="code %d" % code)
        freq, db = columns(where / "psr_quiet.txt")
        axis.semilogx(freq, db, "k--", linewidth=1, label="bank quiet")
        axis.set_title("VIN %s V, 20 mA, full mode" % vdd, fontsize=9)
        axis.set_xlabel("frequency (Hz)")
        axis.grid(True, which="both", linewidth=0.3)
    axes[0].set_ylabel("|VOUT / VIN| (dB)")
    axes[1].legend(fontsize=6, ncol=2)
    finish(figure, "rejection.png", label)


def loop_gain(run, label):
    points = [("1", "5e-05", "full, 50 uA"), ("1", "0.02", "full, 20 mA"),
              ("0", "5e-05", "low power, 50 uA"), ("0", "0.002", "low power, 2 mA")]
    figure, (gain, phase) = plt.subplots(2, 1, figsize=(6, 5), sharex=True)
    for mode, load, text in points:
        where = folder(run, "stability", "iload_%s" % load, "mode_%s" % mode)
        freq, db, _, degrees = columns(where / "loopgain.txt")
        gain.semilogx(freq, db, linewidth=1, label=text)
        phase.semilogx(freq, degrees, linewidth=1)
    gain.set_ylabel("loop gain (dB)")
    phase.set_ylabel("phase (deg)")
    phase.set_xlabel("frequency (Hz)")
    gain.legend(fontsize=7)
    for axis in (gain, phase):
        axis.grid(True, which="both", linewidth=0.3)
    finish(figure, "loop_gain.png", label)


def transient(run, label, bench, words, name, title, file, window=None):
    where = folder(run, bench, *words)
    data = columns(where / file)
    figure, axis = plt.subplots(figsize=(6, 3))
    time = [t * 1e6 for t in data[0]]
    axis.plot(time, data[1], linewidth=1, label="VOUT")
    if len(data) > 3:
        axis.plot(time, data[3], linewidth=1, label="RDY")
        axis.legend(fontsize=7)
    if window:
        axis.set_ylim(*window)
    axis.set_title(title, fontsize=9)
    axis.set_xlabel("time (us)")
    axis.set_ylabel("V")
    axis.grid(True, linewidth=0.3)
    finish(figure, name, label)


def main():
    if len(sys.argv) != 2:
        sys.exit("usage: plots.py RUN_FOLDER")
    run = pathlib.Path(sys.argv[1]).resolve()
    values = run / "spec/values.csv"
    if not values.is_file():
        sys.exit("error: %s holds no finished run" % run)
    stamp = datetime.datetime.fromtimestamp(values.stat().st_mtime, datetime.timezone.utc)
    label = "make plot-run, %s UTC, %s" % (stamp.strftime("%Y-%m-%d %H:%M"), run)
    FIGURES.mkdir(parents=True, exist_ok=True)
    rejection(run, label)
    loop_gain(run, label)
    transient(run, label, "load_step", [], "load_step.png", "load 0.1 to 20 mA and back, 1 us edges, tt",
              "load_step.txt")
    transient(run, label, "startup", [], "startup.png", "EN high at 1 us, low at 41 us, high again at 46 us, full mode, 50 uA, tt", "startup.txt")
    transient(run, label, "mode_change", ["iload_0.002"], "mode_change.png",
              "MODE full to low power at 10 us and back at 50 us, 2 mA, tt", "mode_change.txt",
              (1.17, 1.23))


main()
