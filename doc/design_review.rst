Design review
=============

The plan of the converter was checked against the specification before any circuit was drawn, by working concrete cases through it at the worst corner: headroom, range, stability and start-up with real loads, the logic's sequences and the run time of the longest simulation. Each finding below is a fault that was shown with a failing case. The plan was changed as stated, and the last column names the bench, test or make target that shows the case is handled. A cover that is not built yet is listed in `signoff/pending`. Severity is *serious* where the case breaks a row of the specification, *minor* otherwise.

.. list-table::
   :header-rows: 1
   :widths: 5 38 8 30 19

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - At ss, 1.7 V, -10 C, inputs of -3.97 uA then +3.97 uA flip D1. With the reference pairs settled only 30 ns into the next phase, comparator 2 first integrates 9 to 58 fC of the wrong sign against 12.4 fC of signal and decides the stale sign.
     - serious
     - Phases of 225 ns with 25 ns gaps. D and the reference pairs settle within 20 ns inside the gap. The comparator input stays on its dummy until clk_cd rises. Decision target 170 ns at ss.
     - ``ccmp_speed`` (2 FS opposite input in the previous period). ``dc_codes`` holds inputs 0.3 LSB beside the stage 2 thresholds right after an opposite D1, at every corner.
   * - R2
     - One FS sink per copy put a -4 uA common-mode step on the comparator inputs between auto-zero and comparison. The mismatch of the devices that absorb it, 22 to 40 nA at 1 sigma, was never cancelled.
     - serious
     - Each reference is an FS/2 source and an FS/2 sink crossed by D, which adds no common mode. The twin-copy auto-zero sees the same common mode as comparison.
     - ``ccmp_offset``, fed from two sender copies through reference pairs, 40 seeds at each corner.
   * - R3
     - The offset between the pre-sample/hold copies A and B acts as comparator 1 offset (34 to 150 nA at 3 sigma), and the residue offset is 60 to 290 nA at 3 sigma. The linear sum reached 0.68 to 0.89 LSB against the 0.5 LSB DNL limit.
     - serious
     - Twin-copy auto-zero, so each comparator decides on the copy that the next CSHA samples. The carry budget was rebuilt term by term.
     - ``make mc-front``: 40 seeds of pre_csh with CSHA 1, printing the copy A-B offset, the residue offset and the gain. Results in ``doc/monte-carlo-front.md``.
   * - R4
     - A gain error of 0.6 % in stages 2 to 6 widens codes 63 and 64 by 0.35 LSB, and 8 to 17 % of mismatch samples exceed the 0.5 LSB DNL limit.
     - serious
     - Design target of 0.15 % for every CSHA at every corner, mismatch included. The limit of the gain row stays 0.6 %.
     - ``csha_gain`` prints the error against both figures at every corner.
   * - R5
     - Matching to 0.1 % puts up to 59 pF on a CSHA gate, a time constant of 0.5 to 1.2 us. A class-A branch at full scale loses two thirds of its gm.
     - serious
     - Regulated sample loops, units of about 125 um2 (0.15 %), bias at least 1.6 times the peak branch signal, power rebuilt at 810 uA.
     - ``sample_loop``, ``csha_gain`` after an opposite full-scale sample, the ``power`` row.
   * - R6
     - Twelve reference sinks put 65 to 76 pF on vrn. The 8 uA master slews it for 6 us, so the first good code came 12 to 20 samples after the supply ramp.
     - serious
     - ref_master drives the bus from a 5x mirror of the master. The power-up row counts from the first sample after the ramp and allows 10 samples.
     - The ``power_up`` row at every corner, and ``make power-up`` printing vrn against time.
   * - R7
     - An NMOS S1 with its gate at 1.7 V has 0.07 to 0.13 V of overdrive at a 0.8 V node at ss, while an NMOS Gm pair needs its gates at 0.71 to 0.94 V.
     - serious
     - Sampled and stored gates sit within 0.5 V of a rail.
     - ``ccmp_op`` at ss, recorded in ``doc/ccmp-operating-point.md``. ``az_loop`` at ss.
   * - R8
     - Rm1 integrates, so a ramp that crosses zero at t0 flips the comparator near 2 t0, and a ramp bench reports the ramp's start instead of the offset.
     - serious
     - ``ccmp_offset`` clocks the comparator at its real phases with one DC input a period and bisects from both sides.
     - ``ccmp_offset_known``: 40 nA added at the input must read 40 +- 2 nA, and -40 nA when swapped.
   * - R9
     - The latency was stated as about 6 periods. D7 is captured on the fifth rising edge of clk_logic after the sample, and a staircase paired one period off misreads every code by 5.6 LSB.
     - serious
     - The latency is stated once (fifth rising edge after the sampling edge) and used by bit_align and every bench.
     - ``align_bench`` checks the latency exactly. ``tests/test_adcmeas.py`` shows that a one-period shift fails the DC code check.
   * - R10
     - A 1/gm input modulated by 80 % against the 5 pF sensor gives HD3 of -30 to -47 dBc at 937.5 kHz. Parking the input at another voltage in hold gives 0.6 to 4.8 LSB of gain error.
     - serious
     - Regulated input below 700 ohm over the swing, held at one voltage in both phases.
     - ``pre_csh_hd3`` at every corner. ``dc_codes`` at the ends of the range.
   * - R11
     - Stage 6's copy A had no receiver, so its line ran to a rail.
     - minor
     - Comparator 7 uses it in auto-zero and a dummy receiver takes it in the other phase.
     - ``dc_codes`` prints the lowest and highest voltage of every line.
   * - R12
     - The noise bench simulated pre_csh tracking while CSHA 1 sampled, a state that never occurs.
     - minor
     - Two .noise runs summed in power. The hold noise of CSHA 1 sampled by CSHA 2 is in the budget.
     - ``front_noise`` prints both parts.
   * - R13
     - Opening S4 later absorbs little of S1's charge, because the second loop settles over microseconds.
     - minor
     - C1 is sized so that Gm1 Qinj1 / C1 stays under 5 nA, with dummy switches. The delay only orders the switches.
     - The mean of ``ccmp_offset`` at every corner.
   * - R14
     - About 900 transistors and 600 time points a period make a 64-sample tone run 36 minutes on one thread.
     - minor
     - The tone row uses 32 coherent samples, and the run-time table was rebuilt.
     - The CPU time of ``dc_codes`` at tt, recorded in the README.

Second review
-------------

A second reading of the plan found four more cases. Each was checked against the circuits as built, by the shortest simulation that shows it.

.. list-table::
   :header-rows: 1
   :widths: 5 38 8 30 19

   * - Id
     - Failing case
     - Status
     - Fix
     - Covered by
   * - S1
     - The 1.6x bias rule leaves about 12 uA of the 76 uA CSHA budget for the loop amplifiers. A full-scale reversal moves a matched holding gate by about 0.26 V, and two 5 pF gates need 2.6 pC, which takes 220 ns with all 12 uA.
     - still open
     - The sample loop is regulated and drives the holding gate from a folded conveyor. The CSHA draws 127 uA, over its budget. The sample after an opposite full-scale sample is off by -0.13 to +0.19 % at tt and ss and -0.36 % at ff in the sign-off run of afd9dfc, since ``csha_gain`` subtracts the reference at the loading CSHA as stage 1 does. The 0.8 to 1.9 % read before came partly from that loading CSHA, which the bench overloaded.
     - ``csha_gain`` prints ``gain_error_step_pct``, held by the project row ``csha_gain_after_step``, now met.
   * - S2
     - Every transistor bench but the typical tone uses DC inputs, so pre_csh distortion at 937.5 kHz and incomplete CSHA settling reach no row at the slow and fast corners.
     - fixed for the transistors; the model is not built yet
     - ``pre_csh_hd3`` runs a full-scale 937.5 kHz tone through pre_csh at every corner, and ``csha_gain`` repeats each input after an opposite full-scale sample. Both are rows of the project. The fitted distortion and memory terms belong in the model.
     - Project rows ``pre_csh_hd3`` and ``csha_gain_after_step`` at every corner.
   * - S3
     - Copy A has two receivers. A dummy in the idle CSHA input takes part of copy A while the comparator auto-zeroes on it.
     - fixed
     - The CSHA owns the steering of copy A. Its input takes the lines while it samples and is disconnected while it holds, when the comparator auto-zeroes on copy A. The lines go to the CSHA's own dummy only in the gaps.
     - ``ccmp_offset`` loads copy A with the idle CSHA input. ``dc_codes`` prints the voltage range of every line.
   * - S4
     - The latch is strobed at the fall of clk_c, at least 210 ns after the comparison starts, so a bench at the real phases cannot see a decision within 200 ns.
     - fixed
     - ``ccmp_speed`` moves the strobe earlier and searches for the earliest strobe that gives the right decision for both signs, after a full-scale opposite input.
     - ``ccmp_speed`` prints ``resolve_ns`` from the rise of clk_cd to a valid d.

Review of the front-end revision
--------------------------------

The first converter missed its matching, noise, settling and power budgets by wide factors, so the plan's sections on matching, the front end, reference pairs, power, noise, wire loads and run time were rewritten and read again against the specification and the whole plan. The cases below were shown by hand calculation with the kit's mismatch table of the plan.

.. list-table::
   :header-rows: 1
   :widths: 5 38 8 30 19

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R15
     - A 43 nA stage 1 residue offset with the comparator, reference-ratio and gain terms gives 0.21 LSB at 1 sigma at codes 63 and 64, so one of 20 mismatch samples exceeds the 0.5 LSB DNL limit with about 31 % probability at each corner.
     - serious
     - Total of 0.165 LSB at 1 sigma: stage 1 residue offset 31 nA, systematic gain error under 0.05 %, about twice the stage 1 unit area with the loop gain raised to keep the settling.
     - ``make mc-front`` prints the residue offset and gain spread against these targets. The dnl row of the model.
   * - R16
     - A triode damper with its gate at the supply has only 0.1 V of overdrive at ss and gives -46 dBc of HD3 through the 5 pF sensor, in phase with the tracking lag, about -43 dBc in all.
     - serious
     - The damper gate comes from a replica bias with at least 0.3 V of overdrive at every corner, and the pin resistance changes by under 100 ohm over +-4 uA per side.
     - Project row ``pre_csh_hd3`` at every corner and at the crossings.
   * - R17
     - A 0.1 uA sense node that carries the gate of a x16 device puts a pole at 8 to 9 MHz under a 12 to 16 MHz crossover, 28 degrees of margin at ff and 70 C.
     - serious
     - The loop gain is taken from a node biased at 1 uA or more, and the margin at ff is shown before the gate size is frozen.
     - ``sample_loop`` at every corner and at the crossings.
   * - R18
     - A cascoded gm/Id 4 sink needs 0.55 to 0.65 V, so a reference sink that saturates in one receiver and not in the other loses 1 to 2 % of 4 uA, signed by the previous decision, 0.16 to 0.32 LSB at codes 31/32 and 95/96.
     - serious
     - Matched devices at 0.3 to 0.5 V of Vds with cascodes at gm/Id 15 or more, one receiver window of 0.65 to 1.0 V, and the two receivers of a copy A line within 50 mV.
     - ``dc_codes`` prints the lowest and highest voltage of every line. Project row ``ccmp_dflip_shift`` switches the previous decision between auto-zero and comparison.
   * - R19
     - Half-size copy B units give 50 nA of copy A-B difference at 1 sigma, which with pre_csh's 148 nA at 3 sigma uses the whole auto-zero range, and a clipped comparator 1 adds its excess to the codes 63/64 term.
     - serious
     - Copy B uses copy A's units unless the sum fits the range with 30 % to spare. The model clips at the range.
     - ``make mc-front`` prints the copy A-B spread. ``ccmp_offset`` runs with the sender copies mismatched.
   * - R20
     - Settling to 0.05 % takes 8.3 time constants, 232 ns at 28 ns, past the phase.
     - minor
     - Stage 1 settles to 0.1 % in 6.9 time constants, under 29 ns at the low-current end of the swing at ss. Later stages need less.
     - Project row ``csha_gain_after_step`` at every corner.
   * - R21
     - About 33 pF on vrp with a 40 uS diode gives 0.8 us, so the reference takes 3.8 us to reach 1 %.
     - minor
     - The rebuilt ref_master drives vrp with a leg of 64 uA (sixteen slave sources), because the pfet diode at gm/Id 5 needs 1.49 V of Vsg at ss and leaves no room for a cascode. It draws about 98 uA in all, against about 32 uA for the first cut.
     - ``make power-up`` and ``ref_power_up`` at ss, printing the bus against time.
   * - R22
     - Holder and copy units of different sizes make the gain of two a ratio of unlike devices.
     - minor
     - The holder is one unit and copy A two identical units.
     - ``csha_gain`` at every corner, its systematic error against 0.05 %.

Repairs from the first converter
--------------------------------

Reading the first converter's benches and runs found the following faults in the benches themselves.

.. list-table::
   :header-rows: 1
   :widths: 40 40 20

   * - Case
     - Repair
     - Covered by
   * - ``ccmp_speed`` searched the earliest strobe for each sign on its own, so a sign that the latch prefers passed at a 12.5 ns strobe with 5.75 nA metered. The sender error was calibrated with no previous input.
     - Each sign's sender error is calibrated with its own previous input and decision switch, and read over the same comparison window as the test run, from the rise of clk_cd to the strobe. Only the comparison under test is cut at the strobe, so the runs match up to it. A strobe width is accepted only when both signs decide correctly at it, and a run whose input metered over that window is not 62 nA within 10 % voids the figure. The previous stage's decision switches at the strobe before the comparison.
     - ``ccmp_speed`` at every corner.
   * - No comparator bench switched the previous stage's decision between auto-zero and comparison.
     - ``ccmp_dflip`` runs the threshold search with the decision held and switched both ways, and prints the worse shift.
     - Project row ``ccmp_dflip_shift``.
   * - One ``ccmp_offset`` mismatch seed stalls in the operating point after a reset (seed 4 at ss in the sign-off run of c755002, seed 21 at tt in that of afd9dfc, seed 16 at ss in the run of 4a001de).
     - Partly repaired. The search no longer re-parses the circuit for each test, and every operating point after the first starts from the first one's bias bus, so seed 21 at tt completes. With the rebuilt reference pairs seed 16 at ss stalls in its first operating point instead, which has no bias bus to start from, and ``ccmp_offset`` stays listed in ``signoff/pending``. Taking each operating point from a short transient (``optran``, 1 us) was tried earlier and left the comparator stuck at tt in ``ccmp_offset_known_swapped`` (1747 nA).
     - ``ccmp_offset``, 40 seeds at every corner.
   * - The planted fault ``ccmp_gm1_uncrossed`` opens the auto-zero loop, so ``az_loop`` only showed that a loop that never crosses unity fails.
     - A second fault, ``ccmp_c3_oversized``, keeps the loop crossing unity near 80 MHz and cuts the Rm3-Gm3 margin to 36.9 to 38.3 degrees over the three corners (``signoff sim`` of ``az_loop`` on a patched copy). Leaving out the 50 fF Rm1 node capacitors was tried first and still gave 48.0 to 48.4 degrees, so it is not a planted case.
     - ``az_loop_pm`` under both faults.
   * - The tests shifted the latency only one period late, and no test gave a post script a missing record.
     - One-period shifts both ways, and a missing record for each post script.
     - ``tests/test_adcmeas.py``.
   * - The ``power`` row read 1.42 mW in the sign-off run of aa32c39 while the rebuilt csha were still starting for about a third of its window, so it was counted as met on a converter that drew less than a running one.
     - The csha start-up kick lets every csha run from about 1.7 us, before the window opens at 6.5 us. The row then reads about 1.7 mW and stands in ``signoff/pending`` again.
     - ``power`` with ``power_up`` at every corner.
   * - Documents claimed more than runs showed: comparator offset and missing codes with mismatch, pin voltage, power-up after a fast ramp, comparator speed at ss, and the cause of the ss DC miss.
     - Rewritten to what was seen.
     - Documents only.
