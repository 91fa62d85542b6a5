# Finite auto-zero loop gain showed up as offset

The known-offset bench read 37.4 nA for a 40 nA test current. The latch compares the Rm3 outputs against zero, not against their value at the end of auto-zero, so the part of the auto-zero input that the loops do not null (about 1/((1 + T1)(1 + T3))) stays in the threshold. A sizing slip had left the Rm3-Gm3 loop gain at 1.3. The stored PMOS devices (Gm1, Gm3) were widened to W=2 L=2 against W=0.42 L=8 diode loads, which raised the loop gains to about 13 and 10, and the test then read 39.0 nA.
