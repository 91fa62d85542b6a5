# cmfb: square law and windup

The first cmfb compared the mean of the two held gate voltages with the reference in a differential pair. The sensed mean followed the square law of the holders, so a full-scale input gave a 1.1 uA common-mode shift at the output. Its integrating version then wound up during hold, because the held gates cannot follow the correction, and the output common mode swung by 10 uA from sample to sample. The cmfb now sums currents in small copies of the two gates against two copies of the reference, senses the reference instead of the gates while its enable is low, and disconnects its integrating capacitor at the same time.
