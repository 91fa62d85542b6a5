# ref_slave: halved pairs do not mirror the full ones

A size parameter that scales W and L of both stacks by the square root of the area ratio works under `signoff sim`, but the kit's geometry dependence moves the current: half size reads -1.02% (tt), -1.37% (ss) and -0.71% (ff) against stage 1, and one sixteenth -4.4%, -7.5% and -1.3% (ref_half_size_pct and ref_sixteenth_size_pct of ref_check). A single W=3.75 L=16.5 sink against the two-device stack of W=7.5 L=16.5 was 7.8 to 9.3% low. The error changes with corner, so no width trim removes it. Every pair in adc7 therefore uses the stage 1 size, which is the parameter's default, and the probes stay in ref_check.
