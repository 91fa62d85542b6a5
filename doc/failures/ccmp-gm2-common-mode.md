# Pseudo-differential Gm2 saturated Rm3

With Gm2 built as two separate PMOS transconductors, the common-mode gain from the Rm1 outputs to the Rm3 outputs equalled the differential gain. A common-mode step at the inputs between auto-zero and compare (the sender lines are not exactly at zero common mode) drove both Rm3 nodes to a rail, which turned the PMOS latch inputs off. Gm2 is now a PMOS pair with a tail current, so only the differential current reaches Rm3 and the Rm3 common mode is set by the folded tail current.
