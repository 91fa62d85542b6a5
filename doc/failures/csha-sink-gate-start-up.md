# csha: slow start of the sink gates

All sink gates of the tracking csha, about 20 pF on 17 sink fingers, come from one replica diode fed with 1 uA, and the common-mode node carries the two input sink gates and two W=20 L=20 MOS capacitors, about 13 pF. From a 1 us supply ramp with every node at 0 V (the csha_gain deck with its supply ramped, tt), the bias bus was up 2.3 us after the start, but the sink gate was still rising at 12 us, and the common mode then rose at about 0.1 V/us.

Three faster starts were simulated and not adopted (csha_gain, uncommitted variants of commit 1287636):

| variant | tt | ss_1v7_m10 |
|---|---|---|
| follower on the sink gates, extra capacitors removed | 67 uA, gain_error_pct -2.25 % | 52 uA, -26.8 % |
| the same with a cascode on the replica, sinks resized | 89 uA, +0.29 % | 65 uA, -3.08 % |
| replica diode at 3 uA, extra capacitors removed, sinks resized | 89 uA, +0.28 % | 89 uA, +0.33 % |

The follower put the replica's 1 uA source within about 0.2 V of the supply at ss, so the sinks and units fell to about 4.5 uA there and the holder cut off at full scale. A faster replica diode alone brought the sink gate up within 5.7 us of the bus and the common mode within about 6 us, but without the 13 pF on the common-mode node the gain error rose from -0.14 to +0.28 % at tt. The cause of that rise is not known. None of the three was adopted. Without a start-up path, in dc_codes at tt (`signoff sim` on commit 4a001de) every code from the 11th sample after the ramp to 13.5 us was 5 to 28 LSB off, and every code from 14 us on was within 1 LSB.

## Start-up kick

A copy of the pre_csh start-up kick was tried (see the start-up section of the sample/hold document). Detectors on vsink and cm hold the kick while either gate carries less than about 60 % of its final current, pumps lift both gates, and vbl and vcpl are pulled down as in pre_csh. The vsink diode carries 4 uA in four stacks, so vsink finishes the last 60 to 100 mV after its pump within about 1 us.

The first version (commit 65f65e5) took the cm detector of pre_csh unchanged, a W=1.4 L=20 nfet. csha holds cm near 0.74 V at tt, against 0.87 V in pre_csh, so that detector carried about 0.34 uA against the 0.68 uA of its pull-up and never fell. The kick stayed on, and csha_gain gave gain_error_pct -31.0 % at tt. A W=4.7 L=20 detector puts the threshold near 60 % of the final current (commit 78a8c63).

On commit 78a8c63 at tt, csha_gain gives gain_error_pct -0.10 % and gain_error_step_pct -0.08 %, sample_loop a csha phase margin of 59.7 deg and cm_loop 59.1 deg. csha_gain also met its rows with the kick at ss_1v7_m10 (-0.101 %, after a step -0.100 %) and ff_1v9_70 (-0.080 %, -0.088 %), so the kick releases at every corner in that bench.

## The kick slowed the converter's transient

In the whole converter the kick of commit 78a8c63 made the transient slow, and that cell was first left out of the converter. The cause was looked for with a temporary deck that runs the power_up fixture with the kick nodes saved, at tt, through `signoff sim` (the deck was not committed). The kick released in all six csha at 1.68 us and never rearmed, and the time points were no denser than without it (6529 accepted points against 6065), but the points took more Newton iterations, and the supply ramp alone took about 8 CPU minutes against about 3:

| cells, 5 us of the converter from the ramp, tt | CPU s | iterations | accepted points |
|---|---|---|---|
| no csha kick (commit 15460ea) | 424 | 35179 | 6065 |
| csha kick of commit 78a8c63 | 788 | 51965 | 6529 |

Variants were then run to 3.5 us on the same deck, with other runs sharing the machine, so their seconds compare only roughly and their iterations exactly. In each cell the kick pulls vbl down through an nfet diode W=20 L=1, and the variants change where that diode returns:

| variant, 3.5 us at tt | CPU s | iterations | accepted points |
|---|---|---|---|
| no csha kick, four-stack vsink diode | 384 | 21539 | 4151 |
| csha kick without the vbl diode | 461 | 23653 | 4185 |
| csha diode returned to kickn instead of a W=2 switch | 395 | 17014 | 4054 |
| the same in pre_csh too | 424 | 14638 | 3992 |
| both diodes returned to an inverter on kick with a W=2 nfet | 660 | 40902 | 4674 |

At ff_1v9_70 the tree of commit 15460ea took 39007 iterations over the same 3.5 us and the cells with both diodes on kickn 14633.

The cost is in the strength of the vbl pull-down, not in a floating node: the inverter leaves no node floating and still took 2.8 times the iterations of the return to kickn. The likely mechanism, not examined further, is that a W=2 switch or inverter lets the diode hold vbl one threshold up while the supply ramps under every long pfet gate in the cell, so the whole cell moves through that state with large currents. kickn is driven by the latch's minimum-size devices, so returned there the diode draws less, and kickn rises while vbl rides up with the supply: in csha the kick dips to about 0.5 V near 0.75 us and is back at the supply by the end of the ramp, and in pre_csh pre_csh_start reads its end at 0.63 us at tt, against 1.69 us with the switch, with the same settle_sample of 2 and the same overshoots of cm and vsink (104 and 142 mV). After the kick kickn sits at the supply, where the diode has no gate drive.

Both cells now return the diode to kickn. In the whole converter the csha kick ends at 1.70 us, and power_up settles after 4 samples at tt, 7 at ss_1v7_m10 and 2 at ff_1v9_70 (`signoff sim signoff/adc.toml power_up --corner CORNER` on the cells of this change, eight runs sharing the machine, 1168 to 1190 s of CPU each). The sign-off run of commit 7c9cdd7 gave the same counts, dc_codes of 1 LSB at tt and ff_1v9_70, and 46.46 dB in tone at tt.
