# csha: held gate overshoot after an opposite full-scale sample

A part of the pull-up that grew exponentially with the input node voltage railed the loop output when a sample exceeded the previous one by more than the conveyor's quiescent current. The booster output fell to ground at the same time and needed about 75 ns to return at 2 uA, so the held gate ran past the holder's cut-off and later samples carried errors of tens of percent. The exponential part was removed, the booster current was raised to 4 uA, and a series nfet on vbn now limits the translinear pull-down near 40 uA, because unlimited it drove the gate past its target the other way. The step error at tt fell from tens of percent to about 5%.
