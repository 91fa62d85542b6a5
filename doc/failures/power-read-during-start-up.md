# power read while the csha were still starting

The power row takes the supply current of dc_codes from 6.5 us to the end of the staircase. In the sign-off run of commit aa32c39 it read 1.42 mW at tt and was counted as met. In that tree the csha had no start-up path, and their sink gates and common gates settled only about 10 us after the supply ramp, so for about a third of the window the csha held their units near cut-off and drew little current. The figure was the power of a converter that had not started.

With the csha start-up kick (the note on the slow start of the csha sink gates), every csha runs from about 1.7 us, and the same bench reads 1.70 mW at tt (`signoff sim signoff/adc.toml dc_codes --corner tt` on the cells with the kick). The kick itself adds about 4 uA per csha (three more vsink stacks and the detectors), about 0.04 mW for the six; without it a started converter would draw about 1.66 mW.

The row is therefore not met, and it stands in the pending list again. The figures against the plan's budget of 741 uA (1.33 mW) are pre_csh at about 108 uA against 70, and each csha at about 95 uA against 77 (csha_gain). The plan's levers are the pre_csh booster and conveyor currents, the csha's bias overhead of about 30 uA per cell (conveyor sources, catch mirrors, common-mode sense and replica, dummy receiver, start-up), and the ref_master vrp leg, which carries 64 uA against the plan's 32 uA to keep the reference start-up within the power-up row at ss.
