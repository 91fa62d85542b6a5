# phase_gen: delay outside 8 to 15 ns at a crossing

The p1d and p2d delay comes from four long-channel inverters. With W=0.42 devices (L=4 nfet, L=1.5 pfet) it was 8.3 ns at ff, 1.9 V, -10 C and 16.4 ns at ss, 1.7 V, 70 C, so the slow and hot crossing missed the 15 ns limit. The spread was a factor of two, while the window allows 1.875. The narrow devices carry a threshold shift from narrow-width effects, which makes their current depend more on supply and temperature. About 1.3 of the factor came from the supply alone.

## Fix

The delay devices were widened to W=1 with the same lengths, which cuts the spread to a factor of 1.71. You can check it with `signoff sim signoff/adc.toml phase_gen_check --corner ss_1v7_m10 --at temp=70` and likewise for the other rows.

| case | p1d rise (ns) | p1d fall (ns) | nonoverlap (ns) | supply (uA) |
|---|---|---|---|---|
| tt 1.8 V 27 C | 11.25 | 10.95 | 24.5 | 6.7 |
| ss 1.7 V -10 C | 13.63 | 12.83 | 24.5 | 6.1 |
| ff 1.9 V 70 C | 9.84 | 9.88 | 24.6 | 8.1 |
| ss 1.7 V 70 C | 14.43 | 14.19 | 24.5 | 6.2 |
| ff 1.9 V -10 C | 8.68 | 8.42 | 24.6 | 7.2 |

At the other two crossings the delay is 12.2 to 12.35 ns (ff, 1.7 V, 70 C) and 9.8 to 10.2 ns (ss, 1.9 V, -10 C). The margins are 0.6 ns at the slow end and 0.4 ns at the fast end. MIM-loaded stages with short devices were also tried. They have almost no temperature drift, but the capacitor follows the process corner, so their spread over process was larger (2.2 to 3 times).
