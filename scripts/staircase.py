# DC staircase for the converter benches
import argparse

FULL_SCALE = 8e-6
LSB = FULL_SCALE / 64
PERIOD = 500e-9
STEP_AT = 100e-9
EDGE = 1e-9

# code centres, with two inputs 0.3 LSB either side of the stage 1 threshold and
# four beside the stage 2 thresholds (+-FS/2), each of these four right after an
# input of the opposite sign, so D1 flips just before them
STAIRCASE = [
    ("code", 2), ("code", 125), ("code", 10), ("code", 117), ("code", 20),
    ("current", FULL_SCALE / 2 + 0.3 * LSB),
    ("code", 30), ("code", 100),
    ("current", -FULL_SCALE / 2 - 0.3 * LSB),
    ("code", 40), ("code", 88),
    ("current", -FULL_SCALE / 2 + 0.3 * LSB),
    ("code", 50),
    ("current", FULL_SCALE / 2 - 0.3 * LSB),
    ("current", -0.3 * LSB), ("current", 0.3 * LSB), ("code", 70), ("code", 58), ("code", 76), ("code", 45),
    ("code", 108), ("code", 0), ("code", 80), ("code", 127),
]

# inputs up to 1.5 FS between in-range inputs, often of the other sign
OVER_RANGE = [
    ("current", 1.5 * FULL_SCALE), ("code", 100), ("current", -1.5 * FULL_SCALE), ("code", 30),
    ("current", 1.25 * FULL_SCALE), ("code", 2), ("current", -1.25 * FULL_SCALE), ("code", 125),
    ("current", 1.5 * FULL_SCALE), ("current", -1.5 * FULL_SCALE), ("code", 64),
    ("current", 1.1 * FULL_SCALE), ("code", 63), ("current", -1.1 * FULL_SCALE), ("code", 70),
    ("current", 1.5 * FULL_SCALE), ("code", 10), ("current", -1.5 * FULL_SCALE), ("code", 117),
    ("code", 50), ("current", 1.5 * FULL_SCALE), ("code", 80), ("current", -1.5 * FULL_SCALE), ("code", 45),
]
SEQUENCES = {"dc": STAIRCASE, "over_range": OVER_RANGE}


def currents(sequence):
    values = []
    for kind, value in sequence:
        values.append(-FULL_SCALE + (value + 0.5) * LSB if kind == "code" else value)
    return values


def pwl(values, warmup):
    """PWL points: the first value through the warm-up, then one value a period."""
    points = [(0.0, values[0])]
    for index, value in enumerate(values[1:], start=1):
        start = (warmup + index) * PERIOD + STEP_AT
        points.append((start, values[index - 1]))
        points.append((start + EDGE, value))
    return points


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--warmup", type=int, default=3)
    parser.add_argument("--sequence", choices=sorted(SEQUENCES), default="dc")
    arguments = parser.parse_args()

    # print a SPICE continuation block
    print(f"* made by scripts/staircase.py --warmup {arguments.warmup} --sequence {arguments.sequence}")
    print("+ pwl(")
    for time, value in pwl(currents(SEQUENCES[arguments.sequence]), arguments.warmup):
        print(f"+ {time * 1e9:.1f}n {value * 1e9:.2f}n")
    print("+ )")


if __name__ == "__main__":
    main()
