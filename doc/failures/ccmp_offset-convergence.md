# ccmp_offset stalled on an operating point at ss

In the first whole sign-off run, two of the 40 mismatch seeds at ss, 1.7 V and -10 C (seeds 9 and 23) stalled for more than 10 minutes each, while the other runs took under a minute. Every reset of the search re-solves the operating point, and for these seeds gmin and source stepping failed again and again on the high-impedance nodes of the ref_master start-up detector, which sit near 0 V in normal operation. The offset decks now shunt every node with 1 Tohm (`.option rshunt=1e12`). Both seeds then finished in under 100 s (5.7 nA and 4.9 nA), and seed 1 at tt moved from 0.377 nA to 0.369 nA. The shunt does not cure the cause: with it, seed 4 at ss, which had finished without it, stalls instead. The bench now has an 8-minute limit, so a stalled seed fails its run quickly, and the row stays open until the start-up detector of ref_master is given a well-defined operating point.

The same run lost az_loop at ff, 1.9 V and 70 C, where the operating point failed with "timestep too small". The az_loop deck takes the same shunt, and then gives 54.75 degrees there.
