# csha: slow start of the sink gates

All sink gates of the tracking csha, about 20 pF on 17 sink fingers, come from one replica diode fed with 1 uA, and the common-mode node carries the two input sink gates and two W=20 L=20 MOS capacitors, about 13 pF. From a 1 us supply ramp with every node at 0 V (the csha_gain deck with its supply ramped, tt), the bias bus was up 2.3 us after the start, but the sink gate was still rising at 12 us, and the common mode then rose at about 0.1 V/us.

Three faster starts were simulated and not adopted (csha_gain, uncommitted variants of commit 1287636):

| variant | tt | ss_1v7_m10 |
|---|---|---|
| follower on the sink gates, extra capacitors removed | 67 uA, gain_error_pct -2.25 % | 52 uA, -26.8 % |
| the same with a cascode on the replica, sinks resized | 89 uA, +0.29 % | 65 uA, -3.08 % |
| replica diode at 3 uA, extra capacitors removed, sinks resized | 89 uA, +0.28 % | 89 uA, +0.33 % |

The follower put the replica's 1 uA source within about 0.2 V of the supply at ss, so the sinks and units fell to about 4.5 uA there and the holder cut off at full scale. A faster replica diode alone brought the sink gate up within 5.7 us of the bus and the common mode within about 6 us, but without the 13 pF on the common-mode node the gain error rose from -0.14 to +0.28 % at tt. The cause of that rise is not known. The cell in the converter keeps the slow start. In dc_codes at tt (`signoff sim` on commit 4a001de) every code from the 11th sample after the ramp to 13.5 us was 5 to 28 LSB off, and every code from 14 us on was within 1 LSB.

## Start-up kick, not adopted yet

A copy of the pre_csh start-up kick was tried (see the start-up section of the sample/hold document). Detectors on vsink and cm hold the kick while either gate carries less than about 60 % of its final current, pumps lift both gates, and vbl and vcpl are pulled down as in pre_csh. The vsink diode carries 4 uA in four stacks, so vsink finishes the last 60 to 100 mV after its pump within about 1 us.

The first version (commit 65f65e5) took the cm detector of pre_csh unchanged, a W=1.4 L=20 nfet. csha holds cm near 0.74 V at tt, against 0.87 V in pre_csh, so that detector carried about 0.34 uA against the 0.68 uA of its pull-up and never fell. The kick stayed on, and csha_gain gave gain_error_pct -31.0 % at tt. A W=4.7 L=20 detector puts the threshold near 60 % of the final current (commit 78a8c63).

On commit 78a8c63 at tt, csha_gain gives gain_error_pct -0.10 % and gain_error_step_pct -0.08 %, sample_loop a csha phase margin of 59.7 deg and cm_loop 59.1 deg. csha_gain also met its rows with the kick at ss_1v7_m10 (-0.101 %, after a step -0.100 %) and ff_1v9_70 (-0.080 %, -0.088 %), so the kick releases at every corner in that bench.

In the whole converter the kick made the transient itself slow. After 11 CPU minutes, power_up had reached 2.0 us of simulated time at tt and 1.5 us at ff, and dc_codes 4.0 us at tt and 1.5 us at ff, against about one CPU minute per microsecond without the kick. At ss the same runs reached 8 us with codes of 89 and 4 against the ideal 90 and 4. The runs were stopped, because at that rate a sign-off would take several hours, so no power-up figure exists for the kick. Why the kick slows the time step at tt and ff but not at ss was not examined. Its cell is commit 78a8c63, and the cell in the converter is the one without it.
