# power_up read from dc_codes fails at ss on the full-scale input

The power_up row now counts the samples of the dc_codes run, from the first one after the 1 us supply ramp until every later code is within 1 LSB. dc_codes holds its first input, -7.69 uA, through the warm-up and then steps through its 24 inputs, the last of them +7.94 uA. The count therefore also judges the full-scale codes of the staircase.

In `signoff sim signoff/adc.toml dc_codes` of commit 6f9c3e8, and again in the clean-clone CI run of be87c2d, the count is 8 samples at tt and at ff_1v9_70. At ss_1v7_m10 the held -7.69 uA still reads 2 LSB off at the 11th sample after the ramp and the last input, +7.94 uA, reads 2 LSB off, so no count is printed and the row fails. The earlier power_up bench, with its input at the centre of code 90, gave 7 samples at ss in the sign-off run of 7c9cdd7, because that input stays clear of full scale.

The cause is the full-scale miss of the dc_codes row at ss, where the front end compresses at full scale and the 10 Mohm beside the master source adds to it. No fix has been made, and both rows stand in the pending list until the front end holds full scale at ss.
