# dc_codes: no operating point for the whole converter

The whole-converter runs first solved an operating point with the supply at its full value. Gmin and source stepping fail on the converter's latches at tt and ss, and ngspice's transient fallback then took about 3 minutes a run. Going straight to the transient operating point (`optran`) saved that time with the first-cut cells, but at ff with the rebuilt pre_csh it stopped with a time step too small at the sensor node, and dc_codes gave no codes (sign-off run of commit 7c84e9e). dc_codes, tone and the records that share their deck now start from a 1 us supply ramp with every node at 0 V and `uic`, as power_up does, and judge codes from the 11th sample after the ramp, which the power_up row already requires to be right.
