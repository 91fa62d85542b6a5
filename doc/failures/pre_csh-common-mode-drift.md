# pre_csh: common-mode drift after a full-scale step

The short sense copies in cmfb do not follow the square law of the long units, so every full-scale step moved the sensed common mode and cmfb corrected it within the next sample. The holders then drifted together at different gm, which left 0.41% of error at ff after an opposite full-scale input. About 13 pF of MOS capacitance on the sink gates keeps the correction slow. The error after an opposite step fell to about 0.1% at ff, and the common-mode margin rose from 46 to about 50 degrees.
