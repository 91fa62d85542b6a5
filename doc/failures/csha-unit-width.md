# csha: output sinks scaled by width did not match the holders

The first cut sized the output sinks as one nfet of W=6.4 L=2 on vbn for 6.4 uA. It carried 9.1 uA at tt, and the wide pfet holders carried 0.7 uA per unit instead of 1 uA, so every output line had a common-mode offset of about 4 uA. The kit models narrow-width effects, and the error also changed from corner to corner (1.30 to 1.71 uA per um at W=6.4). The common-mode loop now holds the holders at the current of a replica output unit (one pfet copy and one nfet sink of the same geometry as the outputs), so the copies and sinks match at every corner.
