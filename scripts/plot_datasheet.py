# Datasheet plots
import argparse
import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from adcmeas import MeasurementError, ideal_code, read_wrdata, sample_codes  # noqa: E402

COLUMNS = ["time", "phi2", "clk", "iin", "valid"] + [f"c{position}" for position in range(7)]


def transfer(path, vdd, skip, count, label, output):
    pairs = sample_codes(read_wrdata(path, COLUMNS), vdd)[skip:skip + count]
    if len(pairs) != count:
        raise MeasurementError(f"{len(pairs)} samples in {path}, {count} expected")
    currents = np.array([current for _, current, _, _ in pairs])
    codes = np.array([code for _, _, code, _ in pairs])

    # draw the code error of each input against the row's 1 LSB limit
    errors = codes - np.array([ideal_code(value) for value in currents])
    figure, axes = plt.subplots(figsize=(6, 3.6), dpi=100)
    axes.axhspan(-1, 1, color="0.9", label="within 1 LSB")
    axes.plot(currents * 1e6, errors, "o", color="C0", label="code - ideal code")
    axes.set_xlim(-8.2, 8.2)
    axes.set_ylim(min(-2, errors.min() - 1), max(2, errors.max() + 1))
    axes.set_xlabel("differential input current (uA)")
    axes.set_ylabel("code error (LSB)")
    axes.set_title(f"DC code error, 24 inputs, {label}", fontsize=10)
    axes.grid(True, alpha=0.3)
    axes.legend(loc="upper left", fontsize=8)
    figure.tight_layout()
    figure.savefig(output)
    print(f"plot_datasheet: wrote {output}")


def spectrum(path, vdd, skip, count, label, output):
    pairs = sample_codes(read_wrdata(path, COLUMNS), vdd)[skip:skip + count]
    if len(pairs) != count:
        raise MeasurementError(f"{len(pairs)} samples in {path}, {count} expected")
    codes = np.array([code for _, _, code, _ in pairs], dtype=float)
    power = np.abs(np.fft.rfft(codes - codes.mean())) ** 2
    peak = power.max()
    frequencies = np.arange(len(power)) * 2.0 / count

    # draw the spectrum relative to the tone
    figure, axes = plt.subplots(figsize=(6, 3.6), dpi=100)
    levels = 10 * np.log10(np.maximum(power, peak * 1e-12) / peak)
    axes.stem(frequencies[1:], levels[1:], bottom=-100, basefmt=" ")
    axes.set_ylim(-80, 5)
    axes.set_xlabel("frequency (MHz)")
    axes.set_ylabel("dB relative to the tone")
    axes.set_title(f"{count}-point spectrum, 937.5 kHz tone, {label}", fontsize=10)
    axes.grid(True, alpha=0.3)
    figure.tight_layout()
    figure.savefig(output)
    print(f"plot_datasheet: wrote {output}")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--dc", required=True, help="dc_codes.dat of a run")
    parser.add_argument("--tone", help="tone.dat of a run")
    parser.add_argument("--label", required=True, help="the run, printed in the titles")
    parser.add_argument("--vdd", type=float, default=1.8)
    parser.add_argument("--skip", type=int, default=10, help="sampled periods before the first judged one")
    parser.add_argument("--out", default="doc/plots")
    arguments = parser.parse_args()

    os.makedirs(arguments.out, exist_ok=True)
    try:
        transfer(arguments.dc, arguments.vdd, arguments.skip, 24, arguments.label, os.path.join(arguments.out, "dc_code_error.png"))
        if arguments.tone:
            spectrum(arguments.tone, arguments.vdd, arguments.skip, 32, arguments.label, os.path.join(arguments.out, "tone_spectrum.png"))
    except MeasurementError as error:
        print(f"plot_datasheet: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
