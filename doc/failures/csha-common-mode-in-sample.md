# csha: common-mode correction moving during the sample

The common-mode loop of the tracking csha integrated on the input sink gates in both phases. With 13 pF on that node the gain error was -0.14 % at tt, and with the extra capacitors removed it rose to +0.28 % at tt and +0.33 % at ss, although the loop margin improved (csha_gain, commit 1287636 and an uncommitted variant). A correction that moves during a sample reaches both holders alike, but they follow it at different speeds, because their gm differs by up to five times at full scale. The part still moving at the sampling instant is left as a differential error.

Holding the sink gates through the sample and correcting only while clk_s is low removed that error (copy A -0.084 % at tt), but then the line common mode that arrives with the input was never corrected. The copy lines carried about -1.8 uA of common mode each, and copy B on its dummy receiver read -0.71 % at tt and -1.25 % at ss (uncommitted variant). The fix integrates the sensed error on its own capacitor in both phases and lets the sink gates follow that capacitor only while clk_s is low. The held common mode then averages to the reference over the period, and the gain error is -0.075, -0.116 and -0.065 % at tt, ss and ff (csha_gain, commit 850efbd).
