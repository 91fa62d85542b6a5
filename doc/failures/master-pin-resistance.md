# dc_codes: the 10 Mohm beside the master source reads as a gain error

The benches feed the master current as an 8 uA source from vdd with 10 Mohm in parallel, as the specification asks. ref_master takes the current on the gate of its master diode, so the pin sits near 0.6 V, and the resistor adds (vdd - 0.6 V) / 10 Mohm, about 0.12 uA, to the master current at tt. Every reference then carries about 1.5 % more than 8 uA, and the converter reads every input about 1.5 % toward mid-scale.

This was seen first as a gain pattern that the block errors did not explain: dc_codes read +1 LSB on every negative input beyond about -4 uA and -1 LSB on every positive one beyond about +4 uA with the first-cut csha, and the same with the rebuilt front end at all three corners. At ss_1v7_m10 the inputs of -7.69 uA and +7.94 uA read 2 LSB off (`signoff sim signoff/adc.toml dc_codes --corner ss_1v7_m10` on commit 55b5805, max_code_error_lsb = 2).

The same run with the master resistor raised to 10 Gohm in a temporary copy of the fixture (not committed) gave max_code_error_lsb = 1 at ss_1v7_m10. Its errors, code minus ideal, were +1, +1, -1 and +1 on the first four inputs (-7.69, +7.69, -6.69 and +6.69 uA), -1 on the last (+7.94 uA) and 0 on the other 19, against 9 nonzero errors with 10 Mohm. It read 1.59 mW at ss against 1.61 mW with 10 Mohm.

A common-gate pfet between the pin and the master gate (ref_master, W=20 L=1) was tried to hold the pin near the supply. It needs 1.06 to 1.12 V of |Vgs| at 8 uA. With its gate on vbn it put the pin at 1.79 V at tt, 1.86 V at ss_1v7_m10 and 1.71 V at ff_1v9_70 in ref_check, above the 1.7 V supply at ss, where its source junction would conduct. With its gate on vcp, the pfet cascode gate, which sits one unit Vgs and a margin below the supply, ref_check put the pin at 1.51 V at tt, 1.43 V at ss_1v7_m10 and 1.58 V at ff_1v9_70, 0.27 to 0.32 V below the supply, so the resistor adds about 0.03 uA. The start-up kicks of ref_master pull vcp down during the ramp, and ref_power_up read bus_start_us of 2.45, 2.69 and 2.51 us against 2.68, 2.73 and 2.65 us before (`signoff sim signoff/adc.toml ref_power_up --corner CORNER`).

That version is not adopted yet. The comparator benches feed their master from a source to ground with the resistor to ground, unlike the converter benches, so with the pin near the supply the resistor took 0.15 uA from their master, and ccmp_offset_known_swapped read -42.08 nA at tt against its -42 nA limit. With their master changed to a source from vdd with the resistor beside it, as in the converter benches, it read -40.74 nA at tt, -41.45 nA at ff_1v9_70 and -42.24 nA at ss_1v7_m10. The known-offset decks read the comparator's own offset of about -1 nA and a scale about 3 % above the 40 nA together, and the search resolves to 1.5 nA, so the swapped row has little margin in any version. With that version (commit fd44aa8, not on the main line, with the start of the ccmp_offset search moved to the new pin and master gate), power_up settled after 2 samples at tt, 6 at ss_1v7_m10 and 7 at ff_1v9_70, and ccmp_offset at ss_1v7_m10 with the first 17 mismatch samples completed every one of them, seed 16 too, which stalls in its first operating point in the tree without it (`signoff sim signoff/adc.toml ccmp_offset --corner ss_1v7_m10 --samples 17`, offsets -7.86 to +6.30 nA). Its first dc_codes runs were stopped by the machine running out of memory while the sign-off ran beside them. Run again on commit fd44aa8 alone (`signoff sim signoff/adc.toml dc_codes --corner CORNER`, four runs sharing the machine), dc_codes gave 0 LSB at tt (every one of the 24 codes right), 1 LSB at ss_1v7_m10 (six codes off by 1, all at inputs beyond +-4 uA) and 1 LSB at ff_1v9_70 (three codes off by 1), with 1.68 mW at tt. tone at tt gave 41.8 dB against 46.46 dB without it: with the gain right, the full-scale tone reaches the end codes. The cell and the benches are unchanged, and dc_codes at ss_1v7_m10 stays in the pending list.
