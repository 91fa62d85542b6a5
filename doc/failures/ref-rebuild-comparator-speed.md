# ccmp_speed: metered input fell as the strobe moved earlier

Reference pairs rebuilt to the plan were first left out of the converter because ccmp_speed read no figure with them at ss. Each source is two pfets W=24 L=16 in series (768 um2, gm/Id 4.9) and each sink two nfets W=7.5 L=17 in series (255 um2, gm/Id 5.0), because the kit bins stop at L=20 um. On their own the cells met every figure of ref_check (reference within 0.08 % of half the master, line settling 9 to 14 ns) and matched to 0.12 % between the A and B pairs at 1 sigma over 16 samples at tt, and in the whole converter they started within 7 samples at tt and ss (`signoff sim` of power_up on commit b93d833).

In the sign-off run of commit 7c84e9e the copy A current metered by ccmp_speed at ss fell from 61.9 nA to 47.6 nA as the strobe moved earlier, which voids the run (the input must be 62 nA within 10 %). The cause was the bench, not the pairs. It had three faults:

- The input was metered from 900 to 970 ns. Once the strobe came earlier than that, the window fell after the strobe, when copy A had moved to the comparator's auto-zero input, and the meter read another current.
- The strobe width was set on every period of phi1, so a run with a short strobe also had a short comparison in its first period and did not match the calibration run up to its strobe.
- The sender's error was calibrated late in the period, while the line still carries a settling tail early in the comparison window (about 12 nA at ff, 20 to 40 nA of error in all).

The bench now cuts only the second comparison at the strobe, keeps the two zero-input calibration runs and reads the sender's error from them over the same window as each test run, from the rise of clk_cd to the strobe, and never tries a strobe before that window has been open for 2 ns. With the rebuilt pairs every run then meters 61.8 to 61.9 nA.

| ccmp_speed with the rebuilt pairs | tt | ss_1v7_m10 | ff_1v9_70 |
|---|---|---|---|
| earliest strobe for both signs (ns) | 39.7 | 17.6 | 36.7 |
| resolve_ns | 32.4 | 6.6 | 29.1 |

At ss both signs already decide correctly with the strobe 3 ns after clk_cd rises, and why the comparator needs so little of its window there was not examined. The figures were made with `signoff sim signoff/adc.toml ccmp_speed --corner CORNER` on the commit that adds this note.
