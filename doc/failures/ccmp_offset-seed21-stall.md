# ccmp_offset stalled on seed 21 at tt

In the sign-off run of afd9dfc, mismatch seed 21 at tt gave no offset. The threshold search reset the circuit before each of its runs and solved a new operating point with the previous input of 1 uA on the lines. For this seed source stepping failed at one of them, and the transient operating point that ngspice tries last did not finish within the bench's 8 minutes.

## Cause

Newton iteration from zero never converges on this bench, because of the start-up detector of ref_master, so every operating point went through gmin and then source stepping, about 5000 iterations each. Whether source stepping gets through depends on the mismatch draw and on the input. Given the bias bus (vbn, vcn, vbp, vcp, vrn, vrnc, vrp, vrpc and imaster) of a solved operating point as nodesets, Newton converged in 55 iterations to the same solution (within 10 uV) for seed 21. Bus values rounded to 10 mV did not help, and with KLU the nodesets were ignored (4837 iterations).

## Fix

The search no longer resets the circuit for each run. The previous and the test input are added by two pairs of voltage-controlled current sources whose gains are altered between runs, so every run still starts from its own operating point at the previous input and runs the same microsecond as before. The first operating point, at zero input, keeps its bias bus as parameters of a nodeset, and one reset hands them to all later operating points. Newton then converges directly at every operating point for some seeds (seed 3 at tt) and still needs stepping for others (seed 2). The bench keeps the default solver because of the nodesets.

With the deck of bd3469a, seed 21 at tt gives 2.73 nA in 52 s (ngspice on the composed deck), and seeds 1 to 4 at tt read within 0.75 nA of their old offsets (`signoff sim`).

## Seed 16 at ss

With the rebuilt reference pairs, mismatch seed 16 at ss_1v7_m10 stalls instead, in the sign-off run of aa32c39 as in the run of 4a001de before it. It stalls in the first operating point, at zero input: gmin and source stepping fail and the transient operating point does not finish within the bench's 8 minutes. That operating point has no bias bus of its own to start from, only the typical values of the nodeset. Its cause has not been found, and the row stays open.
