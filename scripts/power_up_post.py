# Power-up settling count
import argparse
import os
import sys

from adcmeas import MeasurementError, ideal_code, read_wrdata, sample_codes, settle_count

COLUMNS = ["time", "phi2", "clk", "iin", "valid"] + [f"c{position}" for position in range(7)]


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--data", default=os.path.join(os.environ.get("SIGNOFF_DIR", "."), "power_up.dat"))
    parser.add_argument("--vdd", type=float, default=float(os.environ.get("SIGNOFF_VDD", "1.8")))
    parser.add_argument("--ramp-end", type=float, required=True, help="end of the supply ramp, s")
    parser.add_argument("--minimum", type=int, default=12, help="samples the record must hold")
    arguments = parser.parse_args()

    # count samples from the first one after the ramp
    try:
        pairs = sample_codes(read_wrdata(arguments.data, COLUMNS), arguments.vdd)
        after = [pair for pair in pairs if pair[0] > arguments.ramp_end]
        if len(after) < arguments.minimum:
            raise MeasurementError(f"{len(after)} samples after the ramp, {arguments.minimum} needed")
        # a sample without a valid code counts as wrong
        errors = [code - ideal_code(current) if valid else 2 ** 7 for _, current, code, valid in after]
        settled = settle_count(errors)
    except MeasurementError as error:
        print(f"power_up_post: {error}", file=sys.stderr)
        return 1

    # report
    print("errors: " + " ".join(str(error) for error in errors))
    print(f"settle_samples = {settled}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
