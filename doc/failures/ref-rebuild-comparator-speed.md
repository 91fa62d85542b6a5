# ref_slave and ref_master: rebuild at gm/Id 5 voided ccmp_speed at ss

Reference pairs rebuilt to the plan were simulated and not adopted. Each source was two pfets W=24 L=16 in series (768 um2, gm/Id 4.9) and each sink two nfets W=7.5 L=17 in series (255 um2, gm/Id 5.0), because the kit bins stop at L=20 um. A pfet at gm/Id 5 needs 1.49 V of |Vgs| at ss, 1.7 V and -10 C, not the 1.0 to 1.2 V of the plan, so the vrp leg could not be cascoded, and it grew to sixteen slave sources at 64 uA. ref_master then drew 98 uA against about 32 uA for the first cut. On their own the cells met every figure of ref_check (reference within 0.08 % of half the master, line settling 9 to 14 ns) and matched to 0.12 % between the A and B pairs at 1 sigma over 16 samples at tt. In the whole converter they started within 7 samples at tt and ss, against the limit of 10 (`signoff sim` of power_up on a working tree that paired them with the first-cut pre_csh, which was not committed as such).

In the sign-off run of commit 7c84e9e, ccmp_speed at ss read no figure. The copy A current metered late in the period fell from 61.9 nA to 47.6 nA as the strobe moved earlier, which voids the run (the input must be 62 nA within 10 %). With the first-cut pairs the same bench meters 62 nA at every strobe and resolves in 31.8 ns at ss, so the rebuild is left out until the cause is found. The notes ref_master-cascode-kick, ref_master-cascode-starved, ref_master-fill-overshoot, ref_master-slow-bus, ref_master-vrp-headroom, ref_slave-cascode-gain and ref_slave-stage-scaling belong to this rebuild, whose cells are in commit b93d833.
