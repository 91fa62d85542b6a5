# pre_csh: rebuild with a continuously tracking holder starts too slowly

A pre_csh rebuilt to the front-end rules was simulated and not adopted. Its holder stays on the regulated input in both phases and tracks all the time, and the two copy gates are sampled from the holder gate at the fall of clk_t. The three units are separate 128 um2 pfets at gm/Id 5.6, the input sinks are 400 um2 with the common mode on their gate, and a triode damper of about 2 kohm with a replica-biased gate sits between each pin and its regulated node. On its own it met both loop margins (sample loop 52 to 57 degrees, common mode 49 to 54 degrees), held copy A within 0.09 % (tt), 0.20 % (ss) and 0.11 % (ff) of the input, and reached HD3 of -48, -51 and -46 dBc and 28 to 31 nA of track noise, against -31 to -37 dBc and about 98 nA in all for the first cut (`signoff sim` of sample_loop, cm_loop, pre_csh_hd3, front_noise and its own pre_csh_settle bench on commit 3689778).

In the whole converter it failed the power-up row. The sign-off run of commit 7c84e9e (with the rebuilt reference cells) gave codes 26 to 33 LSB low for about 15 samples after the supply ramp, and settle_samples of 19 at tt, 17 at ff and no settling within the run at ss, against the limit of 10 and 8 to 9 samples for the first cut. The common gate of the input sinks carries about 13 pF of MOS capacitance to slow the common-mode correction, and cmfb slews it from 0 V with a few microamperes, which is the likely cause. The same run also lost dc_codes at ff, where the transient operating point stopped with a time step too small at the sensor node.

The notes pre_csh-common-mode-drift, pre_csh-conveyor-cutoff, pre_csh-hold-margin, pre_csh-integrator-windup, pre_csh-loop-output-headroom and pre_csh-reference-replica belong to this rebuild. The first cut stays in the converter until the rebuild starts within the power-up row.
