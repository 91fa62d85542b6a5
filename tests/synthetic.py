# Synthetic converter records
import numpy as np

PERIOD = 500e-9
STEP = 5e-9
VDD = 1.8


def clock_levels(time):
    """phi1 high 0 to 225 ns, phi2 high 250 to 475 ns of each period."""
    phase = np.mod(time, PERIOD)
    phi1 = np.where(phase < 225e-9, VDD, 0.0)
    phi2 = np.where((phase >= 250e-9) & (phase < 475e-9), VDD, 0.0)
    return phi1, phi2


def write_record(path, inputs, codes, latency=5, valid_from=None):
    """Write a wrdata-style record of one input a period and its codes.

    Input k is held over period k and sampled at the fall of phi2 in it.
    Its code appears at the latency-th rising edge of phi1 after that.
    The record ends before the code of a further sample would appear, and
    valid is high throughout unless valid_from names the first valid sample.
    """
    periods = len(inputs) + latency
    time = np.arange(0, periods * PERIOD, STEP)
    phi1, phi2 = clock_levels(time)
    index = np.minimum((time // PERIOD).astype(int), len(inputs) - 1)
    current = np.asarray(inputs)[index]
    # period k's sample falls at k*T + 475 ns; its latency-th phi1 rise is at (k + latency)*T
    code_period = (time // PERIOD).astype(int) - latency
    bits = np.zeros((7, len(time)))
    valid = np.zeros(len(time))
    for position, k in enumerate(code_period):
        if k < len(codes):
            code = codes[k] if k >= 0 else 0
            for bit in range(7):
                bits[bit, position] = VDD if (code >> bit) & 1 else 0.0
            valid[position] = VDD if valid_from is None or k >= valid_from else 0.0
    names = ["time", "phi2", "clk", "iin", "valid"] + [f"c{bit}" for bit in range(7)]
    table = np.column_stack([time, phi2, phi1, current, valid] + [bits[bit] for bit in range(7)])
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        np.savetxt(handle, table, fmt="%.9e")
