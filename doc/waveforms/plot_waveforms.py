#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# plot_waveforms.py                 calibration trial and crossing waveforms
# ----------------------------------------------------------------------------
"""Writes calibration_trial.png and crossing_events.png beside this script.

Usage, from the project root (make waveforms runs both steps):
  python3 doc/waveforms/plot_waveforms.py decks
  python3 doc/waveforms/plot_waveforms.py TRIAL_TXT CROSSING_TXT

The first form writes build/waveforms/trial_waves.sp, the channel testbench
stopped 1.2 us after reset release with the comparator's nodes written out, and
build/waveforms/crossing_waves.sp, the crossing testbench with its clocks,
event, selects, discharge and bins written out.  The second form plots the
files that those two decks write.
"""

import os
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
TRIAL = ["bin", "p", "m", "ref", "vtarget", "decision", "autozero", "strobe", "vs", "d1", "d2"]
CROSSING = ["phi", "phib", "spad", "event", "sel_early", "sel_late", "discharge",
            "bin_early", "bin_late"]


def read(path, names):
    data = np.loadtxt(path, ndmin=2)
    if data.shape[1] != 2 * len(names):
        raise SystemExit(f"{path}: expected {2 * len(names)} columns")
    waves = {name: data[:, 2 * index + 1] for index, name in enumerate(names)}
    return data[:, 0] * 1e9, waves


def calibration_trial(path):
    # the trial deck stops 1.2 us after reset release
    time, wave = read(path, TRIAL)
    time = time - (time[-1] - 1200.0)
    window = (time > 15) & (time < 1055)
    figure, axes = plt.subplots(3, 1, figsize=(7, 6), sharex=True)

    axes[0].plot(time[window], wave["autozero"][window], label="autozero")
    axes[0].plot(time[window], wave["strobe"][window], label="strobe")
    axes[0].plot(time[window], wave["decision"][window], label="decision")
    axes[0].set_ylabel("V")
    axes[0].legend(loc="upper right", fontsize=8)

    axes[1].plot(time[window], wave["bin"][window], label="early bin")
    axes[1].plot(time[window], wave["ref"][window], label="reference node")
    axes[1].set_ylabel("V")
    axes[1].legend(loc="upper right", fontsize=8)

    axes[2].plot(time[window], wave["p"][window], label="coupling node, bin side")
    axes[2].plot(time[window], wave["m"][window], label="coupling node, target side")
    axes[2].set_ylabel("V")
    axes[2].set_xlabel("time from reset release (ns)")
    axes[2].legend(loc="upper right", fontsize=8)

    figure.suptitle("First calibration trial, code 32, typical (drawn latch, counters and followers)", fontsize=10)
    figure.tight_layout()
    figure.savefig(os.path.join(HERE, "calibration_trial.png"), dpi=90)


def crossing_events(path):
    time, wave = read(path, CROSSING)
    fires = time[1:][(wave["spad"][:-1] < 0.75) & (wave["spad"][1:] >= 0.75)]
    early = [wave["sel_early"][(time > at) & (time < at + 8)].max() > 0.9 for at in fires]
    flip = next(index for index in range(1, len(fires)) if early[index - 1] and not early[index])
    figure, axes = plt.subplots(3, 2, figsize=(8, 6), sharey="row")

    for column, index in enumerate((flip - 1, flip)):
        at = fires[index]
        window = (time > at - 2) & (time < at + 6)
        shown = time[window] - at
        axes[0][column].plot(shown, wave["phi"][window], label="PHI")
        axes[0][column].plot(shown, wave["phib"][window], label="PHIB")
        axes[1][column].plot(shown, wave["event"][window], label="event")
        axes[1][column].plot(shown, wave["sel_early"][window], label="sel_early")
        axes[1][column].plot(shown, wave["sel_late"][window], label="sel_late")
        axes[1][column].plot(shown, wave["discharge"][window], label="discharge")
        axes[2][column].plot(shown, 1e3 * (wave["bin_early"][window] - wave["bin_early"][window][0]),
                             label="early bin")
        axes[2][column].plot(shown, 1e3 * (wave["bin_late"][window] - wave["bin_late"][window][0]),
                             label="late bin")
        axes[2][column].set_xlabel("time from avalanche (ns)")
        axes[0][column].set_title("counted " + ("early" if early[index] else "late"), fontsize=9)

    axes[0][0].set_ylabel("V")
    axes[1][0].set_ylabel("V")
    axes[2][0].set_ylabel("bin change (mV)")
    for row in axes:
        row[1].legend(loc="upper right", fontsize=7)
    figure.suptitle("Two avalanches 25 ps apart across the clock crossing, typical (drawn latch and counters)",
                    fontsize=10)
    figure.tight_layout()
    figure.savefig(os.path.join(HERE, "crossing_events.png"), dpi=90)


def write_decks(folder="build/waveforms"):
    os.makedirs(folder, exist_ok=True)

    channel = open("benches/channel.sp").read()
    start, end = channel.index(".control"), channel.index(".endc")
    nodes = " ".join(["v(xdut.vcap_early)", "v(xdut.xcomp.p)", "v(xdut.xcomp.m)",
                      "v(xdut.xcomp.ref)", "v(vtarget)", "v(xdut.decision)",
                      "v(xdut.autozero)", "v(xdut.strobe)", "v(xdut.vs)",
                      "v(xdut.xcomp.d1)", "v(xdut.xcomp.d2)"])
    analysis = "tran 0.5n $&short_stop 0 0.5n"
    if analysis not in channel[start:end]:
        raise SystemExit("benches/channel.sp no longer has the analysis this script shortens")
    control = (f".csparam trial_stop={{reset_fall + 1.2u}}\n"
               f".control\nsave {nodes}\ntran 0.5n $&trial_stop 0 0.5n\n"
               f"wrdata trial.txt {nodes}\necho \"trial_written = 1\"\n")
    trial = channel[:start] + control + channel[end:]
    with open(os.path.join(folder, "trial_waves.sp"), "w") as handle:
        handle.write(trial)

    crossing = open("benches/crossing.sp").read()
    nodes = ("v(phi) v(phib) v(spad) v(xphoton.event) v(xphoton.sel_early) "
             "v(xphoton.sel_late) v(xphoton.discharge) v(bin_early) v(bin_late)")
    saved = "save v(fire) v(xphoton.event) v(bin_early) v(bin_late)"
    rail = "meas tran rail find v(vdd18) at=1n"
    if saved not in crossing or rail not in crossing:
        raise SystemExit("benches/crossing.sp no longer has the lines this script extends")
    crossing = crossing.replace(saved, saved + " v(phi) v(phib) v(spad) v(xphoton.discharge)")
    crossing = crossing.replace(rail, f"wrdata waves.txt {nodes}\n{rail}", 1)
    with open(os.path.join(folder, "crossing_waves.sp"), "w") as handle:
        handle.write(crossing)


def main(argv):
    if argv[1:] == ["decks"]:
        write_decks()
        return
    if len(argv) != 3:
        raise SystemExit(__doc__)
    calibration_trial(argv[1])
    crossing_events(argv[2])


if __name__ == "__main__":
    main(sys.argv)
