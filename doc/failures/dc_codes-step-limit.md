# dc_codes: the codes depend on the transient step limit

The whole-converter decks limit the transient step to 1 ns. In dc_codes at tt (deck of commit 809ad5d) 18292 of the 23806 time points lie exactly 1 ns apart, so the limit, and not the error control, sets most of the run time of 1280 s. A limit of 10 ns cut the run to 956 s but changed 17 of the 24 codes by up to 4 LSB (worst error 4 LSB instead of 2) and the power from 1.946 mW to 1.965 mW. A limit of 2 ns saved only 7 % (1193 s) and still changed 8 codes by 1 LSB. The sample/hold and comparator edges are integrated no better than about 1 LSB at these steps, so the decks keep the 1 ns limit, and any change of step control must be checked against the code table.

The 1 ns limit is not converged either. A run with a 0.5 ns limit on the same first-cut cells (dc_codes at tt, deck of commit 809ad5d with only the step changed) moved 8 of the 24 codes by 1 or 2 LSB against the 1 ns run of the afd9dfc sign-off, and its worst error was also 2 LSB. Figures from these decks therefore carry about 1 LSB of integration error on the first-cut cells. The rebuilt front end has not yet been run at 0.5 ns.
