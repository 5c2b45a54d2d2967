# Datasheet plots of a sign-off run

import argparse
import io
import math
import os
import sys

import matplotlib
import matplotlib.pyplot as plt
from matplotlib.ticker import MaxNLocator
import numpy
from PIL import Image

# Columns that each bench writes with wrdata
COLUMNS = {
    "ac": ["frequency", "group_delay_us", "gain_db"],
    "enable": ["time", "v(en)", "v(out)", "supply_ua"],
    "ramp": ["time", "v(vdd)", "v(out)", "supply_ua"],
    "advance": ["time", "v(in)", "v(out)"],
}

# Frequency at which the plotted group delay is read back for the datasheet's check
CHECK_HZ = 1e4

# Points of a whole advance record on the plot, and the zoom window in advances either side
RECORD_POINTS = 2000
ZOOM_ADVANCES = 10

# Colours of the corners, in the configuration's order
COLOURS = ["tab:blue", "tab:orange", "tab:green", "tab:red", "tab:purple"]


# A curve file that is missing or cannot be read
class Refused(Exception):
    pass


# Columns of a curve file written by wrdata, checked line by line
def read_curve(path, kind):
    if not os.path.isfile(path):
        raise Refused(f"{path} is missing: the run predates the curve files, or its bench did not measure")
    with open(path) as stream:
        lines = stream.read().splitlines()
    if not lines or [word.lower() for word in lines[0].split()] != COLUMNS[kind]:
        raise Refused(f"{path} does not start with the header '{' '.join(COLUMNS[kind])}'")

    # Read every row, which must hold one finite number a column
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        words = line.split()
        try:
            values = [float(word) for word in words]
        except ValueError:
            values = []
        if len(values) != len(COLUMNS[kind]) or not all(map(math.isfinite, values)):
            raise Refused(f"{path} line {number} cannot be read: '{line.strip()}'")
        rows.append(values)
    if len(rows) < 2:
        raise Refused(f"{path} holds {len(rows)} rows, and a curve needs 2 or more")

    # Refuse a scale that does not rise, which wrdata never writes
    table = numpy.array(rows)
    rising = numpy.diff(table[:, 0]) > 0
    if not rising.all():
        line = int(numpy.argmin(rising)) + 3
        raise Refused(f"{path} line {line} does not follow line {line - 1} on the {COLUMNS[kind][0]} scale")
    return table


# First time at which a wave reaches a fraction of its final value
def event_time(times, wave, fraction, path, what):
    if not wave[-1] > 0:
        raise Refused(f"{path}: {what} never rises")
    return times[numpy.nonzero(wave >= fraction * wave[-1])[0][0]]


# Write a figure as a small PNG of 32 colours
def save(figure, path):
    # Matplotlib's own PNG keeps every shade of its anti-aliasing, several times the size of a palette
    buffer = io.BytesIO()
    figure.savefig(buffer, format="png", dpi=100)
    plt.close(figure)
    buffer.seek(0)
    Image.open(buffer).convert("RGB").quantize(colors=32).save(path, optimize=True)
    print(f"plots: wrote {path}")


# Group delay and gain against frequency at each corner, and the group delay read back at 10 kHz
def plot_ac(run, corners, folder):
    figure, (delay, gain) = plt.subplots(2, 1, sharex=True, figsize=(6.4, 4.0))
    read_back = {}
    for index, corner in enumerate(corners):
        path = os.path.join(run, "spec", "ac", corner, "ac.txt")
        table = read_curve(path, "ac")
        frequency, group_delay, gain_db = table.T
        if not frequency[0] <= CHECK_HZ <= frequency[-1]:
            raise Refused(f"{path} does not sweep through {CHECK_HZ:g} Hz")
        read_back[corner] = numpy.interp(math.log10(CHECK_HZ), numpy.log10(frequency), group_delay)
        delay.semilogx(frequency, group_delay, color=COLOURS[index % len(COLOURS)], label=corner)
        gain.semilogx(frequency, gain_db, color=COLOURS[index % len(COLOURS)], label=corner)

    # Label the panels
    delay.axhline(0, color="grey", linewidth=0.5)
    delay.set_ylabel("group delay (us)")
    delay.legend(loc="best")
    gain.set_ylabel("gain (dB)")
    gain.set_xlabel("frequency (Hz)")
    for axes in (delay, gain):
        axes.grid(True, which="both", linewidth=0.3)
    figure.tight_layout()
    save(figure, os.path.join(folder, "ac.png"))
    return read_back


# OUT and the supply current after EN rises and after the supply ramp, at each corner
def plot_enable(run, corners, folder):
    figure, panels = plt.subplots(2, 2, sharex="col", figsize=(6.4, 4.0))

    # Time each run from its event: EN at half its high level, and the ramp's end where VDD reaches its final
    # value within the six digits of the file
    for column, (bench, fraction, source, words) in enumerate((
            ("enable", 0.5, "EN", "EN rises"), ("ramp", 0.9999, "VDD", "the supply ramp ends"))):
        for index, corner in enumerate(corners):
            path = os.path.join(run, "spec", bench, corner, f"{bench}.txt")
            table = read_curve(path, bench)
            times = table[:, 0]
            after_us = (times - event_time(times, table[:, 1], fraction, path, source)) * 1e6
            panels[0][column].plot(after_us, table[:, 2], color=COLOURS[index % len(COLOURS)], label=corner)
            panels[1][column].plot(after_us, table[:, 3], color=COLOURS[index % len(COLOURS)], label=corner)
        panels[0][column].set_title(f"after {words}")
        panels[1][column].set_xlabel(f"time after {words} (us)")

    # Label the panels
    panels[0][0].set_ylabel("OUT (V)")
    panels[1][0].set_ylabel("supply current (uA)")
    panels[0][0].legend(loc="best")
    for axes in panels.flat:
        axes.axvline(0, color="grey", linewidth=0.5)
        axes.grid(True, linewidth=0.3)
    figure.tight_layout()
    save(figure, os.path.join(folder, "enable.png"))


# IN and OUT of the tone and pulse runs, with OUT shifted later by the measured advance
def plot_advance(run, corner, advances, folder):
    figure, panels = plt.subplots(2, 2, figsize=(6.4, 4.0))
    for row, run_name in enumerate(("tone", "pulse")):
        path = os.path.join(run, "spec", "advance", corner, f"advance_{run_name}.txt")
        table = read_curve(path, "advance")
        times = table[:, 0]
        advance = advances[run_name] * 1e-6

        # Take each wave about its mean in mV and OUT at IN's rms, as the correlation that measures the advance does
        wave_in, wave_out = ((table[:, column] - table[:, column].mean()) * 1e3 for column in (1, 2))
        if not wave_out.std() > 0:
            raise Refused(f"{path}: OUT is flat")
        wave_out *= wave_in.std() / wave_out.std()

        # Show the whole record decimated, and a window about IN's steepest point in full
        step = max(1, len(times) // RECORD_POINTS)
        whole = slice(None, None, step)
        panels[row][0].plot(times[whole] * 1e3, wave_in[whole], color="tab:blue", label="IN")
        panels[row][0].plot(times[whole] * 1e3, wave_out[whole], color="tab:orange", label="OUT")
        steepest = times[int(numpy.argmax(numpy.abs(numpy.gradient(wave_in, times))))]
        window = (times >= steepest - ZOOM_ADVANCES * advance) & (times <= steepest + ZOOM_ADVANCES * advance)
        if window.sum() < 2:
            raise Refused(f"{path} holds too few points about its steepest point to show the advance")
        zoom = panels[row][1]
        zoom.plot(times[window] * 1e6, wave_in[window], color="tab:blue", label="IN")
        zoom.plot(times[window] * 1e6, wave_out[window], color="tab:orange", label="OUT")
        zoom.plot((times[window] + advance) * 1e6, wave_out[window], color="black", linestyle="--",
                  label=f"OUT {advances[run_name]:.3f} us later")
        panels[row][0].set_ylabel(f"{run_name} about its mean (mV)")
        zoom.legend(loc="best")

    # Label the panels
    panels[0][0].set_title(f"whole record at {corner}")
    panels[0][1].set_title("about the steepest point")
    panels[1][0].set_xlabel("time (ms)")
    panels[1][1].set_xlabel("time (us)")
    for axes in panels.flat:
        axes.xaxis.set_major_locator(MaxNLocator(5))
        axes.grid(True, linewidth=0.3)
    figure.tight_layout()
    save(figure, os.path.join(folder, "advance.png"))


# Read the arguments and write the three plots
def main():
    parser = argparse.ArgumentParser(description="Datasheet plots of a sign-off run")
    parser.add_argument("run", help="the sign-off run folder")
    parser.add_argument("folder", help="the folder for the PNG files")
    parser.add_argument("--corners", required=True, help="corner names, with commas between them")
    parser.add_argument("--typical", required=True, help="the corner of the advance plot")
    parser.add_argument("--tone-advance-us", type=float, required=True)
    parser.add_argument("--pulse-advance-us", type=float, required=True)
    arguments = parser.parse_args()

    matplotlib.use("Agg")
    plt.rcParams.update({"font.size": 7, "lines.linewidth": 0.9, "legend.fontsize": 6})
    corners = arguments.corners.split(",")
    os.makedirs(arguments.folder, exist_ok=True)
    try:
        read_back = plot_ac(arguments.run, corners, arguments.folder)
        plot_enable(arguments.run, corners, arguments.folder)
        plot_advance(arguments.run, arguments.typical,
                     {"tone": arguments.tone_advance_us, "pulse": arguments.pulse_advance_us}, arguments.folder)
    except Refused as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1

    # Report the plotted group delay at 10 kHz for the datasheet's check
    for corner, value in read_back.items():
        print(f"curve: ac {corner} gd_10k_us = {value:.7g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
