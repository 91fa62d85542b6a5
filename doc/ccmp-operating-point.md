# Comparator operating point at the slow corner

The table gives the saturation margin |Vds| - |Vdsat| of every analog device at ss, 1.7 V and -10 C, once late in auto-zero (700 ns) and once late in compare (950 ns). Devices that come in p and n pairs are listed once, by their p-side instance. The bench feeds the comparator from the project's ref_master, ref_slave and phase_gen with a CSHA-like sender at zero input.

The figures were made on the comparator of commit c4c34c2, before the ref_master start-up was reworked, with

    signoff sim CONFIG ccmp_op --corner ss_1v7_m10 --schematic

where CONFIG listed the cells ccmp, ref_master, ref_slave and phase_gen and the bench benches/ccmp_op.sp. `make ccmp-op` runs the same bench from `records/records.toml`. The bench prints the margin of every device of the cell, including the switches and logic, which are left out here because they work in triode or cut off by design.

## Saturation margin

| device | type W/L (um) | auto-zero (V) | compare (V) |
|---|---|---|---|
| catch_bias_src | pfet 2/2 | 0.17 | 0.17 |
| catch_bias_upper | nfet 4/1 | 0.69 | 0.69 |
| catch_bias_lower | nfet 4/1 | 0.57 | 0.57 |
| dummy_src | pfet 2/2 | 0.13 | 0.13 |
| dummy_cas | pfet 2/1 | 0.55 | 0.55 |
| dummy_diode | nfet 1/2 | 0.62 | 0.62 |
| dummy_catch | nfet 4/1 | 0.92 | 0.92 |
| in_src | pfet 4/2 | 0.15 | 0.15 |
| in_cas | pfet 4/1 | 0.61 | 0.61 |
| in_diode | nfet 4/4 | 0.59 | 0.59 |
| in_catch | nfet 8/1 | 0.96 | 0.96 |
| in_copy | nfet 4/4 | 0.33 | 0.31 |
| rm1_load | pfet 0.42/8 | 0.99 | 0.99 |
| gm1 | pfet 2/2 | 1.07 | 1.09 |
| tail_sink_cas | nfet 1/1 | 0.22 | 0.22 |
| tail_sink | nfet 1/2 | 0.11 | 0.11 |
| tail_diode | pfet 8/2 | 1.07 | 1.07 |
| gm2_src | pfet 12/2 | 0.10 | 0.10 |
| gm2 | pfet 4/0.5 | 0.74 | 0.71 |
| fold | nfet 1/2 | 0.61 | 0.61 |
| fold_copy | nfet 2/2 | 0.34 | 0.05 |
| rm3_load | pfet 0.42/8 | 0.98 | 1.05 |
| gm3 | pfet 2/2 | 1.07 | 1.35 |

In compare the zero bench input is a few tens of nA away from the threshold, so the Rm3 outputs have already moved toward their rails. The low side leaves the folded copy with 0.05 V of margin, which is the end of the linear range and is expected once a decision is under way.

## Nodes and storage switch

| quantity | value |
|---|---|
| input node x_p, auto-zero | 0.694 V |
| input node x_p, compare | 0.695 V |
| copy B dummy, compare | 0.736 V |
| Rm1 output and Gm1 storage gate g1_p, auto-zero | 0.436 V |
| Rm3 output and Gm3 storage gate g3_p, auto-zero | 0.448 V |
| S1 on-resistance, auto-zero | 1.90 kohm |

Both storage gates sit below 0.5 V, so the NMOS switches S1 and S4 keep about 0.5 V of overdrive at the slow corner. The lowest margins belong to the unit PMOS sources on vbp (0.10 to 0.17 V), which depend on vcp from ref_master.
