# 7-bit 2 MS/s current-mode pipelined ADC

This IP digitizes a differential sensor current of ±8 µA full scale (1 LSB = 125 nA) at 2 MS/s on SKY130 1.8 V devices (nfet_01v8, pfet_01v8 and cap_mim_m3_1). A cascoded pre-sample/hold feeds seven 1-bit nonrestoring stages without redundancy, the last of them a comparator only. Each stage doubles its held residue in a current sample/hold amplifier (CSHA) whose gain of two is the ratio of one holder unit to two identical copy units sampled from its gate, and subtracts or adds full scale through reference pairs that the stage decision crosses onto the lines. Each comparator cancels its own offset in the current domain with two Rm-Gm auto-zero loops and no floating capacitor. In auto-zero it takes copy B of its sender together with copy A crossed, so it decides on the copy that the next CSHA samples. The design follows the reference nonrestoring algorithm and the offset-canceled comparator of C.-Y. Wu, C.-C. Chen and J.-J. Cho, "A CMOS Transistor-Only 8-b 4.5-Ms/s Pipelined Analog-to-Digital Converter Using Fully-Differential Current-Mode Circuit Techniques" (Sections II to IV).

```
            copy A                 copy A                          copy A
 inp/inn  +--------+  a1  +--------+  a2  +--------+      a6  +-------------+
 -------->| pre_csh|----->| csha 1 |----->| csha 2 |-- ... -->| dummy_rx    |
          |        |--+   |        |--+   |        |--+       +-------------+
          +--------+  |b1 +--------+  |b2 +--------+  |b6
               copy B |    ^ ref A,B  |    ^ ref A,B  |
                      v    | (d1)     v    | (d2)     v
                  +--------+      +--------+      +--------+      +--------+
                  | ccmp 1 |--d1  | ccmp 2 |--d2  | ccmp 3 | ...  | ccmp 7 |--d7
                  +--------+      +--------+      +--------+      +--------+
 phi1/phi2 --> phase_gen (p1, p2, delayed copies)    imaster --> ref_master (bias bus)
 d1..d7 --> bit_align (SystemVerilog, clk_logic = p1) --> code[6:0], valid
```

## Results

Every figure below is from the schematic (no block is drawn yet), with junction areas and estimated wire loads. The figures come from `signoff run signoff/adc.toml` of commit 7c9cdd7 on 2026-12-21, in a clean clone with an empty HOME. The converter uses the rebuilt pre_csh, csha and reference pairs, and every csha now has a start-up kick, so with the input at the centre of code 90 the whole converter starts within 7 samples of the end of a 1 µs supply ramp at every corner (`doc/failures/csha-sink-gate-start-up.md`). The power_up row is now read from the dc_codes run, and its figures come from `signoff sim signoff/adc.toml dc_codes` of commit 6f9c3e8 at the three corners.

| row | limit | tt | ss, 1.7 V, -10 C | ff, 1.9 V, 70 C | status |
|---|---|---|---|---|---|
| dc_codes: worst code error of 24 DC inputs | at most 1 LSB | 1 | 2 | 1 | not met at ss |
| tone_tt: SNDR, 937.5 kHz full-scale tone, 32 samples | at least 40 dB | 46.46 | | | met |
| power, from the dc_codes transient | at most 1.6 mW | 1.70 | | | not met |
| power_up, dc_codes run: samples after a 1 µs supply ramp, first input held, until every later code is within 1 LSB | at most 10 | 8 | none | 8 | not met at ss: full-scale inputs read 2 LSB off |
| csha_gain_error | within 0.6 % | -0.096 | -0.100 | -0.080 | met |
| front_noise, .noise estimate | at most 30 nA rms | 34.0 | 33.5 | 35.8 | not met |
| ccmp_offset, 40 seeds, 3 sigma, long-device bench sender | within 31 nA | -17.9 to +15.9 | -18.4 to +16.2 (39 seeds) | -14.2 to +12.4 | not met: fails to resolve in some samples with its real sender |
| ccmp_speed, 62 nA after a 2 FS opposite input | at most 200 ns | 32.4 | | 29.1 | met, ss figure withdrawn (the search accepted a toggling decision) |
| az_loop_pm, worse of the two loops | at least 45 deg | 53.8 | 53.1 | 54.7 | met |
| cm_loop_pm | at least 45 deg | 53.5 | 49.2 | 54.0 | met |
| sample_loop_pm | at least 45 deg | 57.3 | 52.3 | 55.7 | met |
| model_residue, dnl, inl, sndr, hd2 | | | | | model not built |
| logic_bench and logic_reset: failures, unknown outputs | 0 | 0, 0 | | | met |
| logic_setup_slack and logic_hold_slack, slow and fast corners, 5 % derate | at least 0 ns | 194.2, 0.23 | | | met |
| logic_route: violations after detailed routing | 0 | 0 | | | met |
| pre_csh_hd3 (project row) | at most -55 dBc | -47.9 | -51.1 | -45.8 | not met |
| csha_gain_after_step (project row) | within 0.6 % | -0.081 | -0.102 | -0.088 | met |
| ccmp_offset_known, 40 nA added (project row) | 38 to 42 nA | 40.24 | 39.49 | 41.06 | met |
| ccmp_offset_known_swapped (project row) | -42 to -38 nA | -41.41 | -41.40 | -40.63 | met |
| ccmp_dflip_shift: threshold shift when the previous decision switches (project row) | within 20 nA | 1.59 | 2.67 | 1.51 | met |

The whole sign-off run of 7c9cdd7 took 53 minutes of wall time on 8 cores, which is over the 30 minutes that CI aims at. The seven whole-converter runs and ccmp_offset's 120 runs take most of it, as the run-time table below shows. All three planted faults were caught. The ccmp_offset columns come from the comparator benches' sender of long devices, which matches far better than pre_csh and csha, and with stage 1's pre_csh as its sender the comparator was seen not to resolve small inputs in some mismatch samples at every corner. That row gives no value because seed 16 at ss stalls, so its columns are the mean plus and minus three sample standard deviations of the other runs, computed from their logs. `doc/datasheet.md` shows the code errors and the tone's spectrum at tt.

The DC errors of 1 LSB at tt and ff, and of 2 LSB at ss, mostly lean toward mid-scale beyond about +-4 uA, a gain about 1.1 to 1.4 % low. The bench's 10 Mohm beside the master source explains the 1 LSB at tt and ff, because it adds about 0.12 uA to the 8 uA master current while ref_master takes it on its master gate near 0.6 V (`doc/failures/master-pin-resistance.md`). At ss, full-scale inputs were also seen to miss with a near-ideal master source, because the front end compresses at full scale. A pin path that holds the pin about 0.3 V below the supply has been tried and is not adopted yet.

Against the plan's budgets, the same run gives 1.70 mW of power against 1.33 mW, with csha_gain reading 94.9 uA for one CSHA against 77 uA and the rebuilt pre_csh 108.2 uA against 70 uA (`doc/sample_hold.md`). The 1.42 mW of the earlier sign-off run of aa32c39 was read while the csha were still starting (`doc/failures/power-read-during-start-up.md`). Front noise is 34 nA against the 16 nA target, most of it the booster noise of pre_csh. The csha gain error is 0.08 to 0.10 % against the 0.05 % target. With mismatch, the converter was seen to miss codes at mid-scale, because the stage 1 residue offset is far above the 31 nA that the DNL needs. A variant of the csha (commit 850efbd, not adopted) spread its residue offset by 533 nA at 1 sigma over eight samples at tt, far above the 31 nA budget, because its units are 60 um2 against the 300 um2 of the plan.

The rows that are not met, and the parts of the specification that are not built yet, are listed in `signoff/pending` with their reasons. The design failures met on the way are described in `doc/failures/`, and the reviews of the plan in `doc/design_review.rst`.

### Run time

The table below is from the clean-clone `.ci/run` of commit be87c2d with an empty HOME and no other simulation on the machine. The sign-off ran eight simulations at a time on 8 cores, took 21 minutes of wall time and ended in SIGNOFF OPEN. Each figure is the sum over a bench's runs of the time from the start of a run to the last write of its log, which agrees within 1 % with ngspice's own statistics where a deck prints them.

| bench | runs | time |
|---|---|---|
| ccmp_offset | 120 | 3512 s over 119 runs (49 s at most), and 480 s for the time-out of seed 16 at ss |
| dc_codes, with the power and power_up rows | 3 | 2283 s (786 s at tt) |
| tone | 1 | 936 s |
| ccmp_speed | 3 | 476 s |
| ccmp_dflip | 3 | 348 s |
| pre_csh_hd3 | 3 | 318 s |
| csha_gain | 3 | 314 s |
| ccmp_offset_known, ccmp_offset_known_swapped | 3 each | 142 s, 124 s |
| align_flow | 1 | 91 s |
| az_loop, cm_loop, sample_loop, front_noise, planted faults | | 74 s in all |
| whole sign-off | | about 152 min, over the 150 CPU-minute target |

The run of c0b6310 before it, with the same cells and benches, took 18.5 minutes of wall time, with 683 s for dc_codes at tt. Each whole-converter run took less than half of its time in the sign-off run of 7c9cdd7 on the same cells, and the cause of that difference was not examined.

In the sign-off run of 7c9cdd7, with eight runs sharing the machine, the decks that print ngspice's run statistics took: dc_codes 1700 s a run on average (three runs, 1710 s at tt), power_up 1337 s (three), tone 2111 s (one), ccmp_offset 63 s a run on average over 120 runs, 126 minutes in all with the 8 minute time-out of the stalled seed, ccmp_dflip 240 s, ccmp_offset_known 88 s and ccmp_offset_known_swapped 91 s. These elapsed times, read from ngspice's own statistics with one run a core, add up to about 334 minutes, over twice the 150 CPU minutes that CI aims at; the loop, noise, gain and speed benches print no statistics and are not counted. The converter runs are slower than before the csha start-up kick because the csha now run from the start of each transient. The kicks' vbl diodes return to kickn; a return through a W=2 nfet took 2.8 times the Newton iterations over the converter's first 3.5 us, and at ff_1v9_70 the converter's first 3.5 us take 14633 iterations against 39007 on the tree of 15460ea (`doc/failures/csha-sink-gate-start-up.md`).

The power_up row is now read from the dc_codes run, and the power_up deck is a record (`make power-up`), so a sign-off makes three whole-converter runs fewer than the run of 7c9cdd7.

The older table below gives the CPU time of one run of each long bench before that change. The sign-off column is from the sign-off run of afd9dfc, in which eight runs shared the machine. The other two columns are `signoff sim` runs at tt (and ss_1v7_m10 where named) with two runs sharing the machine, first of the decks of 809ad5d and then of the decks of 3992249, so compare those two with each other. The 809ad5d figures of ccmp_offset_known and ccmp_dflip are from ngspice on the same composed decks.

| bench | runs in a sign-off | sign-off of afd9dfc | tt, decks of 809ad5d | tt, decks of 3992249 |
|---|---|---|---|---|
| ccmp_offset, one mismatch seed | 120 | 84 s on average | 83 s (seed 1), 79 s (seed 2) | 36 s, 68 s, 38 s, 46 s (seeds 1 to 4) |
| ccmp_offset at ss_1v7_m10, one mismatch seed | | | | 70 s, 56 s, 93 s, 100 s (seeds 1 to 4) |
| ccmp_offset_known | 3 | | 135 s | 118 s |
| ccmp_offset_known_swapped | 3 | | | 76 s |
| ccmp_dflip | 3 | | 259 s | 183 s |
| dc_codes | 3 | about 21 min | 21.3 min | 21.0 min |
| tone | 1 | 26 min | | 28.1 min |
| power_up | 3 | about 15 min | | 16.2 min |
| every other bench | | 74 min in all | | |
| whole sign-off | | 375 min | | about 345 min, estimated |

A ccmp_offset test is one microsecond of transient from the operating point at the previous input, as before, but the search no longer parses the circuit again for each test, and the operating points start from the bias bus of the first one, at zero input. For some seeds Newton then converges directly at every operating point (seed 3), and for others they still take gmin and source stepping, about 5000 iterations or 4 to 5 s each (seed 2). The offsets at tt moved by at most 0.75 nA (seed 2, -0.72 to -1.47 nA), and the known-offset decks read 41.75 nA and -40.64 nA. ccmp_dflip reads +1.15 nA instead of -2.27 nA at tt, because its reference offset, with the previous decision held at one, moved by one step of the 1.5 nA resolution (1.31 nA to -0.19 nA), and both shifts moved with it. Neither a longer step limit nor one transient for the whole search kept the known offset, as the failure note "ccmp_offset: a 20 ns step limit moved the known offset" describes. The estimate in the table counts 47 s for a ccmp_offset run at tt and 80 s at the other two corners, and every other bench as in the sign-off run.

The whole-converter runs start from the supply ramp with every node at 0 V, because the operating point of the whole converter does not converge at every corner, and the power_up row shows only that every code is right 10 samples after the ramp, so each carries 12 periods of warm-up. At tt, dc_codes of 3992249 takes 23807 accepted and 1661 rejected time points and 89914 iterations in its 40 periods, 31.6 s of CPU a period, and 18292 of its time steps are exactly the 1 ns step limit. Its codes and power are those of 809ad5d, tone still gives 33.36 dB, and power_up still settles after 8 samples. A larger step limit changes the codes, as the failure note "dc_codes: the codes depend on the transient step limit" describes, so the converter runs are as long as before, and the whole sign-off still needs about twice the 150 CPU minutes.

## Tools

You need the `signoff` command, which is the project's sign-off. Only a run whose last line reads `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failing item is listed in `signoff/pending`, and the design is not signed off. The other tools are ngspice 45 with XSPICE and its Icarus co-simulation library (ivlng), Icarus Verilog, Yosys, OpenROAD with the OpenROAD flow scripts in `$FLOW_HOME`, the sky130A PDK in `$PDK_ROOT`, and Python 3 with the packages in `requirements.txt`.

## Use

Set up a fresh machine, convert the 24-step DC staircase on transistors at typical and print each code:

    make setup convert

The conversion takes about 20 minutes at tt on one core. It prints the simulated time once a period while it runs, then the code of every input, and last the verdict of the dc_codes row. It exits 0 whenever the converter produced its codes, met or not. `make convert CORNER=ss_1v7_m10` runs another corner.

Run the Python tests alone, in about 10 seconds, as the quick check:

    make test

Set up a fresh machine, run the Python tests and then `signoff run` on every configuration in `signoff/`, in about 20 minutes on 8 cores with no other simulation on the machine:

    make setup check

CI runs `.ci/run`, which calls `make setup check`. `make setup` installs only the Python packages of `requirements.txt`. The other tools come with the design machine image and are used where they lie: `signoff`, ngspice 45 with XSPICE and its Icarus co-simulation library (`ivlng.so`), Icarus Verilog, Yosys, OpenROAD, the OpenROAD flow scripts and the sky130A PDK. `make tools` checks each of them and names the one that is missing. The Makefile is the one place where their paths are set (`PDK_ROOT`, `FLOW_HOME` and `NGSPICE_LIB`, each overridable on the command line).

Longer runs that CI does not make are make targets, and their results are recorded in `doc/`:

| target | what it runs | record |
|---|---|---|
| `make mc-front` | pre_csh with CSHA 1 over 40 mismatch seeds at typical | `doc/monte-carlo-front.md` |
| `make power-up` | whole converter from the supply ramp at the centre of code 90, with the bias bus against time | none yet |
| `make ccmp-op` | comparator operating point at ss, 1.7 V, -10 C | `doc/ccmp-operating-point.md` |

## Blocks

Each block is one hand-written SPICE subcircuit in `cells/`. The top cell `adc7` holds only instances, wires and estimated wire loads.

| cell | function | count |
|---|---|---|
| pre_csh | cascoded current sample/hold with a continuously tracking holder on a regulated input, unity copies A and B | 1 |
| csha | cascoded current sample/hold amplifier, gain two as a ratio of identical units, continuously tracking holder, copies A and B | 6 |
| ccmp | offset-canceled comparator: Rm1-Gm1, Gm2, Rm3-Gm3, regenerative latch, output latch | 7 |
| ref_master | bias bus and reference gates from the 8 µA master current | 1 |
| ref_slave | FS/2 source and FS/2 sink crossed onto a line pair by d | 12 |
| cmfb | common-mode feedback of pre_csh | 1 |
| dummy_rx | line pair terminator | 7 |
| phase_gen | buffered phases and their delayed copies | 1 |
| bit_align | `rtl/bit_align.sv`, aligns the seven decisions into one code | 1 |

The ports are those of the plan, with two additions. cmfb takes an enable (`a b ref out en vdd vss`), which pre_csh ties high, and dummy_rx is a cell of its own (`ip in en vbn vcn vbp vcp vdd vss`) because every CSHA and stage 7 use one. adc7 names its logic-clock port p1, because that port is the buffered p1 itself. `doc/sample_hold.md` and `doc/ccmp-operating-point.md` describe the sample/hold cells and the comparator.

The code of a sample appears on the fifth rising edge of clk_logic after the sampling edge (the fall of phi2). Odd-stage decisions are captured on the rising edge and even-stage decisions on the falling edge, each in the middle of its stable window.

| bit_align port | direction | width | description |
|---|---|---|---|
| clk | in | 1 | clk_logic, p1 buffered |
| rst_n | in | 1 | asynchronous reset, active low |
| bits | in | 7 | decisions, bits[6] from stage 1 |
| code | out | 7 | output code, 0 for -FS and 127 for +FS |
| valid | out | 1 | high from the fourth rising edge after reset |

## Benches

Each bench is a plain ngspice deck in `benches/`, listed in `signoff/adc.toml`. The whole-converter benches drive the clocks through 100 Ω with 1 ns edges, the master current through 10 MΩ in parallel, and the sensor as one current source per side with 10 MΩ and 5 pF. bit_align runs inside ngspice through d_cosim with Icarus (`rtl/bit_align_cosim.sv` maps one input vector and one output vector). The measurement scripts in `scripts/` pair samples and codes with the stated latency and compute the code errors, the SNDR and the settling count, and `tests/` holds their tests. The whole-converter decks share their fixture, staircase and record in `benches/include/`, start from a 1 us supply ramp with every node at 0 V, and judge codes from the 11th sample after the ramp. The comparator benches share one sender, reference and receiver fixture there too, and the three offset decks differ only in the current they add and whether they switch the previous stage's decision.

Note that ngspice has no periodic noise analysis and its devices are silent in transient, so the front-end noise is an estimate from two .noise runs.
