# Datasheet plots

import argparse
import math
import os
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy


def fail(message):
    sys.exit("datasheet: " + message)


# Read a record that wrdata wrote with wr_vecnames and wr_singlescale
def read_record(path, names, least=10):
    if not os.path.isfile(path):
        fail("cannot read the record " + path)
    with open(path) as handle:
        lines = [line.split() for line in handle if line.strip()]
    if not lines:
        fail(path + " is empty")
    header = [name.lower() for name in lines[0]]
    columns = {}
    for name in names:
        if name not in header:
            fail("%s has no vector %s" % (path, name))
        columns[name] = header.index(name)
    values = []
    for number, line in enumerate(lines[1:], start=2):
        if len(line) != len(header):
            fail("%s line %d holds %d values, not %d" % (path, number, len(line), len(header)))
        try:
            row = [float(text) for text in line]
        except ValueError:
            fail("%s line %d holds a value that is not a number" % (path, number))
        if not all(math.isfinite(value) for value in row):
            fail("%s line %d holds a value that is not finite" % (path, number))
        values.append(row)
    if len(values) < least:
        fail("%s holds %d rows, fewer than %d" % (path, len(values), least))
    table = numpy.array(values)
    print("datasheet: read %d rows from %s" % (len(values), path))
    return {name: table[:, index] for name, index in columns.items()}


def save(figure, folder, name):
    path = os.path.join(folder, name)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)
    print("datasheet: wrote %s (%d bytes)" % (path, os.path.getsize(path)))


# Draw the trigger I-V of both ramps
# The windows are those of the ramps in benches/trigger.sp, 9 V in 1 ms each way.
def trigger_plot(folder, output):
    record = read_record(os.path.join(folder, "trigger_ramps.txt"), ["time", "pad", "vforce#branch"])
    time, pad, source = record["time"], record["pad"], record["vforce#branch"]
    figure, axes = plt.subplots(figsize=(6, 3.6), dpi=90)
    for label, start, stop, sign, style in (("positive ramp", 10e-6, 1010e-6, 1, "-"),
                                            ("negative ramp", 1030e-6, 2030e-6, -1, "--")):
        window = (time >= start) & (time <= stop)
        if window.sum() < 10:
            fail("the trigger record holds no %s between %g s and %g s" % (label, start, stop))
        voltage = sign * pad[window]
        current = -sign * source[window]
        keep = current > 0
        axes.semilogy(voltage[keep], current[keep], style, label=label)
    axes.axhline(1e-3, color="gray", linewidth=0.8)
    axes.axvspan(5.0, 7.5, color="tab:green", alpha=0.12, label="1 mA window, 5.0 V to 7.5 V")
    axes.set_xlim(0, 9)
    axes.set_ylim(1e-9, 1e-1)
    axes.set_xlabel("Pad voltage magnitude (V)")
    axes.set_ylabel("Pad current magnitude (A)")
    axes.set_title("Clamp I-V, extracted bg_clamp, tt, 9 V/ms ramps through 100 Ohm", fontsize=9)
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=7, loc="lower right")
    save(figure, output, "trigger_iv.png")


# Draw the pad current of each leakage sweep at 85 C
def leakage_plot(folder, output):
    figure, axes = plt.subplots(figsize=(6, 3.6), dpi=90)
    for label, name, style in (("powered, selected", "selected", "-"),
                               ("powered, deselected", "deselected", "--"),
                               ("unpowered, select low", "unpowered_low", "-."),
                               ("unpowered, select high", "unpowered_high", ":")):
        record = read_record(os.path.join(folder, "leakage_%s.txt" % name), ["v-sweep", "vpad0#branch"])
        axes.plot(record["v-sweep"], -1e9 * record["vpad0#branch"], style, label=label)
    axes.axhline(50, color="tab:red", linestyle="--", linewidth=0.8, label="limit, 50 nA")
    axes.axhline(-50, color="tab:red", linestyle="--", linewidth=0.8)
    axes.set_xlim(0, 3.6)
    axes.set_xlabel("PAD0 voltage (V)")
    axes.set_ylabel("Current into PAD0 (nA)")
    axes.set_title("Pad leakage at 85 C, tt process, extracted bg_clamp", fontsize=9)
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize=7, loc="lower right")
    save(figure, output, "leakage.png")


# Draw the switch on-resistance at each corner
def resistance_plot(folder, output):
    figure, axes = plt.subplots(figsize=(6, 3.4), dpi=90)
    for corner in ("tt", "ss_cold", "ff_hot"):
        record = read_record(os.path.join(folder, corner, "ron_sweep.txt"), ["v-sweep", "ron"])
        axes.plot(record["v-sweep"], record["ron"], label=corner)
    axes.axvspan(0.5, 2.5, color="tab:green", alpha=0.12, label="signal range, 0.5 V to 2.5 V")
    axes.set_xlim(0.4, 2.6)
    axes.set_ylim(0, None)
    axes.set_xlabel("MUXIN voltage (V)")
    axes.set_ylabel("On-resistance (Ohm)")
    axes.set_title("bg_switch on-resistance at 100 uA, schematic with bg_lshift", fontsize=9)
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize=7)
    save(figure, output, "ron.png")


# Draw the spectrum that scripts/sfdr.tcl wrote
def spectrum_plot(path, output):
    record = read_record(path, ["bin", "frequency_hz", "level_dbc"])
    frequency, level = record["frequency_hz"], record["level_dbc"]
    figure, axes = plt.subplots(figsize=(6, 3.6), dpi=90)
    axes.vlines(frequency, -160, numpy.maximum(level, -160), linewidth=0.6)
    axes.axhline(-80, color="tab:red", linestyle="--", linewidth=0.8, label="limit, 80 dB SFDR")
    axes.axhline(-90, color="tab:orange", linestyle=":", linewidth=0.8, label="stretch goal, 90 dB")
    axes.set_xscale("log")
    axes.set_xlim(frequency[0], frequency[-1])
    axes.set_ylim(-160, 5)
    axes.set_xlabel("Frequency (Hz)")
    axes.set_ylabel("Level relative to the tone (dBc)")
    axes.set_title("AOUT spectrum, 2 Vpp 10 kHz from 10 kOhm, tt, eight periods", fontsize=9)
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=7, loc="upper right")
    save(figure, output, "sfdr_spectrum.png")


# Draw the pad and gate drive after a pulse of each polarity
def release_plot(folder, output):
    figure, (pad_axes, gate_axes) = plt.subplots(2, 1, sharex=True, figsize=(6, 4.4), dpi=90)
    for label, name, style in (("+1 A", "positive", "-"), ("-1 A", "negative", "--")):
        record = read_record(os.path.join(folder, "release_%s.txt" % name),
                             ["time", "pad", "xdut.ga", "xdut.gb", "x"])
        time = 1e6 * record["time"]
        pad_axes.plot(time, record["pad"], style, label=label)
        gate_axes.plot(time, record["xdut.ga"] - record["x"], style, label="GA - X, " + label)
        gate_axes.plot(time, record["xdut.gb"] - record["x"], style, label="GB - X, " + label)
    rest = 3.6
    pad_axes.axhspan(rest - 0.1, rest + 0.1, color="tab:green", alpha=0.25, label="3.6 V rest, 0.1 V band")
    pad_axes.set_ylim(-1, 5)
    pad_axes.set_ylabel("PAD (V)")
    pad_axes.set_title("Release after 100 ns at 1 A from 3.6 V, extracted bg_clamp, tt", fontsize=9)
    pad_axes.grid(True, linewidth=0.3)
    pad_axes.legend(fontsize=7, loc="lower right")
    gate_axes.set_xlim(0, time[-1])
    gate_axes.set_xlabel("Time (us), pulse from 0.03 us to 0.13 us")
    gate_axes.set_ylabel("Gate drive (V)")
    gate_axes.grid(True, linewidth=0.3)
    gate_axes.legend(fontsize=6, loc="upper right")
    save(figure, output, "release.png")


parser = argparse.ArgumentParser(description="Draw the datasheet plots from the runs")
parser.add_argument("--trigger", required=True, help="run folder of the trigger bench")
parser.add_argument("--leakage", required=True, help="run folder of the leakage bench")
parser.add_argument("--ron", required=True, help="run folder of the ron bench, one folder per corner below it")
parser.add_argument("--spectrum", required=True, help="spectrum written by scripts/sfdr.tcl")
parser.add_argument("--release", required=True, help="run folder of the release bench")
parser.add_argument("--out", required=True, help="folder for the PNG files")
arguments = parser.parse_args()
if not os.path.isdir(arguments.out):
    fail("no folder " + arguments.out)

trigger_plot(arguments.trigger, arguments.out)
leakage_plot(arguments.leakage, arguments.out)
resistance_plot(arguments.ron, arguments.out)
spectrum_plot(arguments.spectrum, arguments.out)
release_plot(arguments.release, arguments.out)
