# DC code check
import argparse
import os
import sys

from adcmeas import (MeasurementError, code_errors, ideal_code, read_wrdata, sample_codes, settle_count,
                     start_up_errors, worst_magnitude)

COLUMNS = ["time", "phi2", "clk", "iin", "valid"] + [f"c{position}" for position in range(7)]


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--data", default=os.path.join(os.environ.get("SIGNOFF_DIR", "."), "dc_codes.dat"))
    parser.add_argument("--vdd", type=float, default=float(os.environ.get("SIGNOFF_VDD", "1.8")))
    parser.add_argument("--skip", type=int, default=0)
    parser.add_argument("--count", type=int, required=True)
    parser.add_argument("--latency", type=int, default=5)
    parser.add_argument("--ramp-end", type=float, help="end of the supply ramp, s; also count the start-up samples")
    arguments = parser.parse_args()

    # pair inputs with codes
    try:
        pairs = sample_codes(read_wrdata(arguments.data, COLUMNS), arguments.vdd, arguments.latency)
        judged = pairs[arguments.skip:arguments.skip + arguments.count]
        if len(judged) != arguments.count:
            raise MeasurementError(f"{len(judged)} samples with codes, {arguments.count} expected")
        errors = code_errors(judged)
        worst = worst_magnitude(errors)
    except MeasurementError as error:
        print(f"dc_codes_post: {error}", file=sys.stderr)
        return 1

    # report each sample
    print(f"{'t_us':>8} {'iin_nA':>9} {'ideal':>5} {'code':>5} {'error':>5}")
    for (instant, current, code, _), error in zip(judged, errors):
        print(f"{instant * 1e6:8.3f} {current * 1e9:9.1f} {ideal_code(current):5d} {code:5d} {error:5d}")
    print(f"samples = {len(judged)}")
    print(f"max_code_error_lsb = {worst}")

    # count the start-up samples up to the last judged one
    if arguments.ramp_end is not None:
        start_up = start_up_errors(pairs[:arguments.skip + arguments.count], arguments.ramp_end)
        print("errors after the ramp: " + " ".join(str(error) for error in start_up))
        try:
            print(f"settle_samples = {settle_count(start_up)}")
        except MeasurementError as error:
            print(f"dc_codes_post: no settle_samples, {error}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
