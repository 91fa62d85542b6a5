# csha: rebuild on matched units did not settle

A csha rebuilt to the front-end rules was simulated and not adopted. It had one pfet holder unit of 294 um2 and two per copy, nfet sink units of three W=16 L=20 devices in series (960 um2, because the kit bins stop at L=20 um), the common-mode loop on the input sink gate, a booster at the comparator's input-diode density and a translinear pull-down limited near 40 uA against a static 21 uA pull-up. Its loops were stable (sample loop 67 to 77 degrees, common mode 69 to 77 degrees), but the sample loop crossed unity at only 1.8 to 3.1 MHz. At 600 um2 the loop reached no useful crossover with 45 degrees of margin, and the current gain needed for a 29 ns time constant at 294 um2 costs about 21 uA per side.

| csha_gain figure, commit 5d4a313 of the rebuild | tt | ss_1v7_m10 | ff_1v9_70 | first cut (signoff run of c755002) |
|---|---|---|---|---|
| gain_error_pct | -1.08 | -5.38 | -0.88 | -0.43, +0.81, -0.41 |
| gain_error_step_pct | +5.12 | -18.9 | +5.22 | -0.94, -1.90, -0.84 |
| csha_supply_ua | 139 | 144 | 135 | 127 at tt |
| input node (V) | 0.629 | 0.637 | 0.589 | |

The held gain at ss is low at every input, with the nfet sink units only about 40 mV above saturation, and the step error is the slow loop. The first cut stayed in the converter until a second rebuild, with a continuously tracking holder on smaller units, met the gain and step figures (see the sample/hold document). This is the first recorded attempt at the csha rows against the front-end rules, and the figures were made with `signoff sim signoff/adc.toml csha_gain --corner CORNER` on that commit's cells.
