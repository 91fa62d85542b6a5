# csha: slow start of the sink gates

All sink gates of the tracking csha, about 25 pF on 17 sink fingers, come from one replica diode, and the common-mode node first carried the two input sink gates and two W=20 L=20 MOS capacitors, about 13 pF. With a 1 uA replica (commit 1287636), from a 1 us supply ramp with every node at 0 V (the csha_gain deck with its supply ramped, tt), the bias bus was up 2.3 us after the start, but the sink gate was still rising at 12 us, and the common mode then rose at about 0.1 V/us.

Two faster starts were simulated and not adopted (csha_gain, uncommitted variants of commit 1287636):

| variant | tt | ss_1v7_m10 |
|---|---|---|
| follower on the sink gates, extra capacitors removed | 67 uA, gain_error_pct -2.25 % | 52 uA, -26.8 % |
| the same with a cascode on the replica, sinks resized | 89 uA, +0.29 % | 65 uA, -3.08 % |

The follower put the replica's 1 uA source within about 0.2 V of the supply at ss, so the sinks and units fell to about 4.5 uA there and the holder cut off at full scale. The committed cell (commit 850efbd) runs the replica diode at 3 uA and integrates the common mode on one capacitor of about 3 pF. From the same ramp its sink gates are up at about 9 us and its common mode at about 10 us. That is still slow, and the power-up row of the converter has not been run with it.
