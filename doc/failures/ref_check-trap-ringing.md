# ref_check: false settling time

ref_check first reported ref_settle_ns of about 900 ns, although the line current settled within 10 ns. With the default trapezoidal integration and reltol the current through the fixture source jumped by about 6 nA between time points, which is more than the 4 nA (0.1%) band. The bench now runs with method=gear and reltol=1e-5, and reports 4 to 6 ns.
