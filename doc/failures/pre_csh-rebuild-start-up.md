# pre_csh: rebuild with a continuously tracking holder started too slowly

The pre_csh rebuilt to the front-end rules (commit 3689778) met its block benches but failed the power-up row in the whole converter. The sign-off run of commit 7c84e9e (with the rebuilt reference cells) gave codes 26 to 33 LSB low for about 15 samples after the supply ramp, and settle_samples of 19 at tt, 17 at ff and no settling within the run at ss, against the limit of 10. The same run also lost dc_codes at ff, where the transient operating point stopped with a time step too small at the sensor node.

## Cause

The cell makes its own bias from vbn, and four of its gates are slewed from the rail with about 1 uA each. The pre_csh_start bench (the cell alone from the 1 us ramp, every node at 0 V) showed the order at tt:

| gate | load | start | final | time to final |
|---|---|---|---|---|
| vbl, the long pfet gate | about 4 pF of pfet gates | rides up with vdd | 0.45 V | about 5 us |
| vcpl, the pfet cascode gate | about 1.5 pF | rides up with vdd | 0.11 V | about 2.5 us |
| vsink, the copy sink gate | about 15 pF of sink gates | 0 V | 0.90 V | more than 8 us |
| cm, the input sink gate | about 13 pF of MOS capacitance | 0 V | 0.87 V | more than 8 us |

Until cm and vsink were up, the input sinks could not take the holder current, the holder gates sat at the supply and copy A carried nothing. The held error stayed at -26.5 LSB for all 15 samples of the bench. The 13 pF on cm is only one of the four slow gates.

## Fix

A start-up kick now brings all four gates near their final values within about 0.6 us of the end of the ramp and then turns itself off (see the start-up section of the sample/hold document). Two detectors, each a pfet on the bus gate vbp against a copy of the watched device, hold their outputs high while vsink or cm carries less than about 60 % of its final current. While either is high, a plain pfet of 10 to 25 uA pumps that gate, an nfet diode pulls vbl down near its final value and vcpl is grounded. The kick ends about 0.25 us after both detectors fall. The vsink diode also carries 4 uA in place of 1 uA, so the bump that the copy sinks couple into vsink when they leave triode decays in under 1 us.

## Result

On commit bfffb55 pre_csh_start holds copy A within 0.5 LSB from its third sample at all three corners, and the kick ends 0.33 to 0.78 us after the ramp. In the whole converter power_up gives 8 samples at tt, 9 at ss and 8 at ff. The loop margins, held errors, HD3 and noise of the block benches are those of the rebuild without the kick, and the cell draws about 4 uA more (107.5 uA at tt in pre_csh_op).
