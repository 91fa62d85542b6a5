# ccmp_offset: a 20 ns step limit moved the known offset

To cut the run time of the threshold search, its transients were run with a step limit of 20 ns instead of 2 ns, first as one long transient that paused after each decision to set the next input, then as one run per test from the operating point as before. Mismatch seeds 1 to 4 at tt read within 0.8 nA of their old offsets in both forms, and a run took about 30 s of CPU in the first form.

The known-offset deck then read 38.01 nA instead of 41.01 nA in both forms, at the edge of its 38 to 42 nA row. With the 2 ns limit and the new input sources it reads 41.75 nA. Near the threshold a decision changes with less than 1 nA of input, so the integration error between clock edges at 20 ns is enough to move it. The search keeps the 2 ns limit. The one-transient form was not kept either, because its tests no longer start from the operating point at the previous input, which is what the old search measured.
