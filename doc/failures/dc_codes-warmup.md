# dc_codes judged samples before the converter had settled

The first whole-converter run at tt judged its first sample at 1.98 us, after three warm-up samples. The first two codes (inputs of -7.69 uA and +7.69 uA) were off by 2 LSB, and every later code was within 1 LSB. Line currents probed inside the converter showed stage 2 to 5 inputs off by 0.5 to 11 uA up to about 2.5 us, while the auto-zero, common-mode and holding loops left their operating-point state. The bench now runs six warm-up samples (3 us) before the staircase. Start-up itself is judged by the power_up row, which counts the samples from the supply ramp.
