# Converter measurements

import math

import numpy as np

FULL_SCALE = 8e-6
BITS = 7
LATENCY_EDGES = 5
READ_DELAY = 100e-9


class MeasurementError(Exception):
    pass


def read_wrdata(path, names):
    """Read a wrdata file and return the named columns as arrays."""
    try:
        with open(path) as handle:
            header = handle.readline().split()
            rows = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise MeasurementError(f"cannot read {path}: {error}") from error
    if not header or not rows:
        raise MeasurementError(f"{path} holds no data")
    try:
        table = np.array(rows, dtype=float)
    except ValueError as error:
        raise MeasurementError(f"{path} has a line that is not numbers") from error
    if table.ndim != 2 or table.shape[1] != len(header):
        raise MeasurementError(f"{path}: rows do not match the header {header}")
    columns = {}
    for name in names:
        matches = [index for index, title in enumerate(header) if title.lower() == name.lower()]
        if not matches:
            raise MeasurementError(f"{path} has no column {name} (header: {header})")
        columns[name] = table[:, matches[0]]
    return columns


def crossings(time, value, level, rising):
    """Times where value crosses level, rising or falling, interpolated."""
    above = value > level
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    t0, t1 = time[index], time[index + 1]
    v0, v1 = value[index], value[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def value_at(time, value, instant):
    return float(np.interp(instant, time, value))


def ideal_code(current, full_scale=FULL_SCALE, bits=BITS):
    """Code of an ideal nonrestoring converter: floor((I/FS + 1) * 2^(bits-1))."""
    top = 2 ** bits - 1
    code = math.floor((current / full_scale + 1.0) * 2 ** (bits - 1))
    return min(max(code, 0), top)


def decode(bit_values, threshold):
    """Code from bit columns, least significant first."""
    return sum((1 << position) for position, level in enumerate(bit_values) if level > threshold)


def sample_codes(columns, vdd, latency=LATENCY_EDGES, read_delay=READ_DELAY):
    """Pair each sampled input with its code.

    A sample is taken at each fall of phi2, and its code is read
    read_delay after the latency-th rising edge of the logic clock.
    Samples whose code edge lies past the record are dropped.
    """
    time = columns["time"]
    level = vdd / 2
    samples = crossings(time, columns["phi2"], level, rising=False)
    clocks = crossings(time, columns["clk"], level, rising=True)
    pairs = []
    for instant in samples:
        later = clocks[clocks > instant]
        if len(later) < latency:
            continue
        read = later[latency - 1] + read_delay
        if read > time[-1]:
            continue
        bits = [value_at(time, columns[f"c{position}"], read) for position in range(BITS)]
        valid = value_at(time, columns["valid"], read) > level
        current = value_at(time, columns["iin"], instant)
        pairs.append((instant, current, decode(bits, level), valid))
    return pairs


def code_errors(pairs, full_scale=FULL_SCALE):
    """Signed code errors (code - ideal) of valid samples."""
    errors = []
    for _, current, code, valid in pairs:
        if not valid:
            raise MeasurementError("a sample was read while valid was low")
        errors.append(code - ideal_code(current, full_scale))
    return errors


def worst_magnitude(errors):
    if not errors:
        raise MeasurementError("no sample to judge")
    return max(abs(error) for error in errors)


def sndr_db(codes, signal_bin):
    """SNDR of a coherent record of codes, in dB.

    The tone must sit exactly on signal_bin. Every other bin but DC counts
    as noise and distortion.
    """
    samples = np.asarray(codes, dtype=float)
    count = len(samples)
    if count < 8 or not 0 < signal_bin < count // 2:
        raise MeasurementError("record too short or tone bin out of range")
    spectrum = np.fft.rfft(samples - samples.mean())
    power = np.abs(spectrum) ** 2
    signal = power[signal_bin]
    noise = power[1:].sum() - signal
    if noise <= 0 or signal <= 0:
        raise MeasurementError("no noise or no signal in the record")
    return 10 * math.log10(signal / noise)


def start_up_errors(pairs, ramp_end, full_scale=FULL_SCALE):
    """Code errors of the samples taken after the supply ramp."""
    # a sample without a valid code counts as wrong
    return [code - ideal_code(current, full_scale) if valid else 2 ** BITS
            for instant, current, code, valid in pairs if instant > ramp_end]


def settle_count(errors, tolerance=1):
    """Samples before the first one after which every code is within tolerance."""
    if not errors:
        raise MeasurementError("no sample to judge")
    last_bad = -1
    for index, error in enumerate(errors):
        if abs(error) > tolerance:
            last_bad = index
    if last_bad == len(errors) - 1:
        raise MeasurementError("the last sample is still wrong, so the converter never settled")
    return last_bad + 1
