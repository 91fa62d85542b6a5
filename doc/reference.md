# Reference pairs and bias master

The references are built from two cells. ref_master takes the 8 uA master current and makes the bias bus, and each of the twelve ref_slave instances in adc7 adds a pfet source of FS/2 (4 uA) to one line and an nfet sink of FS/2 to the other, crossed by the stage decision. A pair therefore adds ±FS differentially and no common mode.

## ref_slave

The source and the sink are each two equal devices in series, so that the pair reaches gm/Id 5 on the area that the matching needs (L is limited to 20 um in the kit). Their cascodes run at gm/Id 17 to 21 and do not count for matching.

| device | geometry | gm/Id at tt | area |
|---|---|---|---|
| source | two pfet W=24 L=16 in series | 4.9 | 768 um2 |
| source cascode | pfet W=20 L=0.5, well tied to its source | 17 | |
| sink | two nfet W=7.5 L=17 in series | 5.0 | 255 um2 |
| sink cascode | nfet W=12 L=1 | 21 | |
| switches | nfet W=1 L=0.15, pfet W=2 L=0.15 | | |

With d high the sink is on op and the source on on. The cascodes hold the source drain 0.41 (ss) to 0.50 V (ff) below vdd and the sink drain 0.42 to 0.46 V above vss, about 0.2 V above the saturation voltage of each. The source side sets the top of the line window, and the source cascode still has 0.18 V across it on a 1.05 V line at ss.

The cell takes a parameter `size` (default 1), the gate area against stage 1, which scales W and L of both stacks by its square root. It works under `signoff sim`, but a reduced size does not copy the stage 1 current (see `doc/failures/ref_slave-stage-scaling.md`), so every instance in adc7 uses the default.

## ref_master

The master current flows into a cascoded diode of two nfets at gm/Id 18 (W=28 L=5.6). Sixteen sinks of the same kind pull 64 uA from a diode of sixteen slave sources, whose gate is vrp. These sinks cannot be cascoded, because a pfet at gm/Id 5 needs 1.49 V of |Vgs| at ss, 1.7 V and -10 C, which leaves the vrp diode at 0.21 V. Eight nfet level shifts between the source cascodes and vrp make vrpg, which drives the master cascode, so the master drain follows vrp and the copy has no drain voltage error. Four slave sources on vrp feed a diode of four slave sinks with cascodes, whose gate is vrn. One more slave source feeds four unit diodes (W=1 L=2) and makes vbn, from which the unit bus (vcn, vbp, vcp) is built as before.

The master gate devices are small (157 um2) so that their gate settles quickly. Their mismatch moves every reference together, about 0.4% at 1 sigma, which is a gain error of the whole converter and not a ratio error between pairs.

The cascode gates vrpc and vrnc come from four diodes at 1 uA each and carry a 2 pF MIM capacitor to their rail, because the twelve pairs kick them through their cascodes when they switch.

| port | meaning | tt | ss | ff |
|---|---|---|---|---|
| vbn | gate of a W=1 L=2 nfet at 1 uA | 0.693 V | 0.738 V | 0.645 V |
| vcn | cascode gate of that nfet (W=1 L=1) | 1.001 V | 0.997 V | 1.013 V |
| vbp | gate of a W=2 L=2 pfet at 1 uA | 0.647 V | 0.483 V | 0.821 V |
| vcp | cascode gate of that pfet (W=2 L=1) | 0.336 V | 0.198 V | 0.487 V |
| vrn | slave sink gate | 0.924 V | 0.932 V | 0.917 V |
| vrnc | slave sink cascode gate | 1.129 V | 1.152 V | 1.107 V |
| vrp | slave source gate | 0.351 V | 0.209 V | 0.500 V |
| vrpc | slave source cascode gate | 0.375 V | 0.227 V | 0.532 V |

### Start-up

At power-up every PMOS gate of the bus rides up with vdd, and every node starts at 0 V. A detector holds start high until vbp has fallen, which happens only once vrp, vbn and the unit bus carry current. The following circuits act during the start, and every one of them is off in normal operation.

| circuit | action | ends when |
|---|---|---|
| master fill | adds current into the master diode | a master device on the gate carries the weak pull-up current, about 0.1 V below the final value |
| vrp kick | pulls vrp down and lifts vrpg, so the master cascode conducts | start falls, or a small sense source on vrp beats its load while vrp is still above its final value |
| cascode kicks | pull vrpc and vcp down, lift vcn, and lift vrnc and vrn with followers to about one threshold below start | start falls |
| bus speed-up | adds current into vbn and extra sinks into the vbp diode | start falls |

## Testbenches

Run each bench from the project root with `signoff sim signoff/adc.toml BENCH --corner CORNER`.

ref_check starts the master at 0 with the bus loaded to ground, holds the twelve pairs of adc7 on lines of 0.6 and 1.05 V (copy A with op low, copy B with op high), and toggles d at 10 us and 11 us. Two extra pairs at half and one sixteenth size probe the size parameter.

| figure | meaning | limit without mismatch |
|---|---|---|
| ref_pair_ua | stage 1 copy A, mean of source and sink over both lines | |
| ref_error_pct | worst stage 1 or 2 device against half the master | ±0.1% |
| ref_line_pct | worst change of a device from a 0.6 V to a 1.05 V line | 0.05% |
| ref_ab1_pct, ref_ab2_pct | copy A against copy B, stages 1 and 2 | |
| ref_stage2_pct | stage 2 against stage 1 | |
| ref_cm_na | source minus sink of stage 1 copy A | ±5 nA |
| unit_sink_error_pct, unit_source_error_pct | unit bias devices against 1 uA | ±0.5% |
| ref_settle_ns | line settling to 4 nA (0.1%) after a d edge | 20 ns |
| bus_settle_us | stage 1 source within 0.05% after the master starts | |
| master_supply_ua, slave_supply_ua | supply current of ref_master and of one ref_slave | |

The ratio figures read zero without mismatch, and their spread is given under Mismatch below.

ref_power_up ramps the supply and the master together over 1 us with every node at 0 V and loads the bus like adc7. It prints the bus at times from 0.5 to 10 us, bus_start_us (the last time vbn, vbp, vrn or vrp is more than 0.05% off) and ref_start_us (the same for the stage 1 source and sink).

## Results

The figures below are from the schematic, made with `signoff sim signoff/adc.toml ref_check --corner CORNER` and `signoff sim signoff/adc.toml ref_power_up --corner CORNER` on the cells of the commit that gives the sink its length of 17 um. tt is 1.8 V and 27 C, ss is 1.7 V and -10 C, ff is 1.9 V and 70 C.

| figure | tt | ss | ff |
|---|---|---|---|
| ref_pair_ua | 3.971 | 3.969 | 3.975 |
| ref_error_pct | 0.023 | 0.013 | 0.083 |
| ref_line_pct | 0.015 | 0.007 | 0.031 |
| ref_cm_na | 0.25 | -0.09 | 0.68 |
| unit_sink_error_pct | 0.074 | 0.072 | 0.129 |
| unit_source_error_pct | 0.028 | -0.047 | 0.117 |
| ref_settle_ns | 10.1 | 9.4 | 13.7 |
| ref_half_size_pct | -1.01 | -1.35 | -0.70 |
| ref_sixteenth_size_pct | -4.21 | -7.27 | -1.15 |
| master_supply_ua | 97.8 | 97.5 | 98.1 |
| slave_supply_ua | 3.97 | 3.97 | 3.98 |
| ref_power_up bus_start_us | 3.30 | 3.48 | 3.24 |
| ref_power_up ref_start_us | 3.87 | 3.79 | 3.89 |

The supply currents are averages over 0.4 us of the ref_check transient after the bus has settled. master_supply_ua does not include the 8 uA master current, and slave_supply_ua is the source of one pair.

vrp and vrn after the start of the 1 us ramp at ss, from ref_power_up, settle as follows.

| time | 0.5 us | 1 us | 1.5 us | 2 us | 2.5 us | 3 us | 4 us | 5 us | 10 us |
|---|---|---|---|---|---|---|---|---|---|
| vrp (V) | 0.8460 | 0.2959 | 0.1935 | 0.1996 | 0.2032 | 0.2042 | 0.2045 | 0.2045 | 0.2045 |
| vrn (V) | 0.0037 | 0.5888 | 0.8360 | 0.9333 | 0.9372 | 0.9366 | 0.9362 | 0.9361 | 0.9361 |

In the converter the first sample after the ramp is taken near 1.25 us, and the power-up row allows 10 samples (to about 6.25 us), so the stage 1 reference is within 0.05% after about five samples.

## Mismatch

The spread below comes from `signoff sim signoff/adc.toml ref_check --corner tt --samples 16` on the same cells. A pair's current is the mean of its source and sink, so the spread of copy A against copy B corresponds to 0.12% per device, and twice its 1 sigma value (0.24% of 8 uA, 20 nA) is the threshold term at stage 2's input when D1 changes between auto-zero and comparison.

| figure, tt, 16 samples | mean | 1 sigma | range |
|---|---|---|---|
| ref_ab1_pct, stage 1 copy A against copy B | 0.044 | 0.121 | -0.202 to 0.260 |
| ref_ab2_pct, stage 2 copy A against copy B | -0.023 | 0.118 | -0.212 to 0.198 |
| ref_stage2_pct, stage 2 against stage 1 | 0.016 | 0.070 | -0.079 to 0.189 |
| ref_pair_ua, value of every reference | 3.973 | 0.017 | 3.951 to 4.001 |
| ref_cm_na, source minus sink | -1.6 | 7.2 | -11.8 to 10.4 |

The value of every reference moves by 0.43% at 1 sigma with the master devices, which the converter sees as a gain error only. ref_line_pct stays under 0.018% in every sample.


## Open points

- The size parameter is not used, so the pairs of stages 3 to 6 carry the full stage 1 area. A reduced size needs a geometry that copies the stage 1 stack at every corner.
- ref_master draws 98 uA, against 32 uA for the first cut, because the vrp leg carries 64 uA and the cascode gates take 4 uA each.
- The whole-converter power_up bench was not completed on these cells. `signoff sim signoff/adc.toml power_up --corner ss_1v7_m10` stopped at its 30 minute limit. A copy of the bench cut to 9 us took 36 CPU minutes at ss and gave settle_samples = 10, with code errors of -48, -17, -37, -4, -5, -3, -2, 0, 0, 2 and -1 LSB on the samples after the ramp. The 2 LSB error comes about 2 us after the stage 1 reference has settled to 0.05%, so it was not traced to the references, and the short record cannot show that the later codes stay within 1 LSB. The run time of the converter on the previous reference cells was not measured on the same base, so the cause of the slower runs is not established. ref_check, which now holds two more pairs, runs about twice as slowly per simulated microsecond as it did on the first cut.
