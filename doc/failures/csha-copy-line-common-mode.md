# csha: copy B gain low from the line common mode

With cmfb as the common-mode sense and a replica of half the unit width, copy B read 0.45 % less gain than copy A (gain_error_b_pct -0.47 % at tt, csha_gain, uncommitted). The held common mode was set by the short sense copies in cmfb, which bend differently from the long units on every full-scale sample, and the W=5 replica did not match the W=10 units. The copy lines carried about -1.3 uA of common mode each, which pulled the node of the dummy receiver on copy B down to 0.3 V, where the copy sinks leave saturation.

A unit is now two W=5 L=6 fingers and the replica is one finger, with sink fingers of one geometry throughout, and the common-mode sense is done inside csha with W=1 L=6 copies cascoded at the unit drain voltage. The copy B lines then sit at 0.60 to 0.65 V and copy B matches copy A within 0.02 % at tt (csha_gain, commit 1287636).
