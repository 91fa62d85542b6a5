# Tone SNDR
import argparse
import os
import sys

from adcmeas import MeasurementError, code_errors, read_wrdata, sample_codes, sndr_db

COLUMNS = ["time", "phi2", "clk", "iin", "valid"] + [f"c{position}" for position in range(7)]


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--data", default=os.path.join(os.environ.get("SIGNOFF_DIR", "."), "tone.dat"))
    parser.add_argument("--vdd", type=float, default=float(os.environ.get("SIGNOFF_VDD", "1.8")))
    parser.add_argument("--skip", type=int, default=0)
    parser.add_argument("--count", type=int, default=32)
    parser.add_argument("--bin", type=int, default=15)
    arguments = parser.parse_args()

    # collect the coherent record
    try:
        pairs = sample_codes(read_wrdata(arguments.data, COLUMNS), arguments.vdd)
        record = pairs[arguments.skip:arguments.skip + arguments.count]
        if len(record) != arguments.count:
            raise MeasurementError(f"{len(record)} samples with codes, {arguments.count} expected")
        # refuse a record with an invalid code
        code_errors(record)
        sndr = sndr_db([code for _, _, code, _ in record], arguments.bin)
    except MeasurementError as error:
        print(f"tone_post: {error}", file=sys.stderr)
        return 1

    # report
    print("codes: " + " ".join(str(code) for _, _, code, _ in record))
    print(f"sndr_db = {sndr:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
