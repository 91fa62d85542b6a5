# Power-up settling count
import argparse
import os
import sys

from adcmeas import MeasurementError, read_wrdata, sample_codes, settle_count, start_up_errors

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
        errors = start_up_errors(pairs, arguments.ramp_end)
        if len(errors) < arguments.minimum:
            raise MeasurementError(f"{len(errors)} samples after the ramp, {arguments.minimum} needed")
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
