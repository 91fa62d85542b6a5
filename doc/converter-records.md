# Converter records outside CI

These runs use the whole converter on transistors with bit_align in co-simulation, from the records configuration (`records/records.toml`), and gate nothing. Each was made on the cells of commit a29899c, at tt, from the make target named in its section. The code errors are judged as in dc_codes, 24 inputs one a period after 12 periods of warm-up from the supply ramp.

## Input common mode

`make input-cm` runs the dc_codes staircase with both sensor currents pushed the same way by the stated current per side. A common mode of ±2 µA must keep every code within 1 LSB, and the first-cut front end does not.

| input common mode per side | worst code error | power |
|---|---|---|
| +2 µA | 7 LSB | 2.00 mW |
| -2 µA | 13 LSB | 1.98 mW |

The errors grow with the input magnitude and keep its sign (for example -7, +7, -4, +4 LSB at -6.7, +6.7, -5.4, +4.0 µA with +2 µA of common mode), so the common mode acts as a gain error of the front end rather than an offset.

## Inputs beyond full scale

`make over-range` alternates inputs of up to ±1.5 FS (±12 µA) with in-range inputs, often of the other sign. Every input beyond full scale gave its end code (0 or 127), and the worst error of an in-range input was 2 LSB, the same as the worst error of the DC staircase at tt in the sign-off run of afd9dfc. The errors of 2 LSB are at +4.56 µA after +12 µA, at +7.69 µA after -10 µA, at -0.06 µA after +8.8 µA and at -2.31 µA after -12 µA.

## Not run yet

`make mc-converter` (three mismatch seeds of dc_codes) and both records at ss have not been run.
