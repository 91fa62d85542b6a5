# ref_master: bus dead after a supply ramp

In the converter power-up testbench (every node at 0 V, supply and master ramped together over 1 us), vrn crept up to 0.21 V at 1 us, 0.49 V at 2 us and 1.17 V at 15 us instead of settling at 0.65 V. Every reference was wrong and the converter gave one code for every sample.

## Cause

At power-up every PMOS gate of the bus (vbp, vcp, vrp, vrpc) rides up with vdd through the gate capacitance of the devices it drives, so every PMOS mirror in ref_master is off. The NMOS cascode gates vrnc and vcn are fed from those mirrors and stay low. With vrnc near 0.06 V the master cascode cannot conduct, and the 8 uA only charges the 80 pF of master and slave gates on vrn. The old kick could not help, because its pull-up was a pfet on vbp, which was off, and its sense on vrn switched it off as soon as imaster had charged up.

ref_check never showed this, because its load capacitors go to ground. They hold vbp and vcp at 0 V at the start, which turns every PMOS mirror on. The power-up testbench (benches/ref_power_up.sp) returns the PMOS gate loads to vdd and reproduces the converter's vrn within 1 mV over the first 5 us.

## Fix

The start-up now watches vbp, the last gate in the chain from vrn through vrp and vbn. While vbp is high and vrpc sits near vdd, start is high and the cell:

- lifts vrnc and vcn with 0.5 uA each and pulls vrpc and vcp down, so that every cascode conducts,
- adds current into imaster until a quarter master device on vrn sinks more than a 0.5 uA reference, which stops vrn a few mV below its final value,
- pulls vrp down until one slave source on vrp delivers more than its reference, and
- adds sinks on vbn to the vbp diode. These take their current from the chain, so they cannot pull vbp down on a dead bus.

Once vbp is down, start drops and every start-up device turns off. In normal operation they pass less than 0.03 nA into any bus node, and the detector itself draws 0.1 nA (tt) to 11 nA (ff). A start-up device cannot hold the bus in a wrong state, because the kick releases only when real current flows through the vbp diode, and it rearms whenever vrpc returns to vdd.

The always-on leak XSTART into vcn was measured at 0.54 uA (tt) and 0.73 uA (ff), about a third of the vcn current, not the few nA that its old comment implied. Removing it moved vcn by -93 mV at tt, and no bias-derived current matched it at all three corners, so it stays as part of the vcn bias. The bus voltages of a normal start are unchanged (less than 0.01 mV at every corner).

Note that the weak devices are W=0.5, because an nfet of W=0.42 L=20 stopped the ss transient at its first time point.

## Results

You can reproduce these with `signoff sim signoff/adc.toml ref_power_up --corner CORNER`, adding `--at ramp_end=10u` for the slow ramp. bus_start_us is the time from the start of the ramp until vrn, vrp, vbn and vbp stay within 2 mV of their final values.

| corner | bus_start_us, 1 us ramp | bus_start_us, 10 us ramp | bus_offset_mv |
|---|---|---|---|
| before, tt | never (vrn 1.11 V at 10 us) | | 1468 |
| before, ss 1.7 V -10 C | never | | 1505 |
| tt | 3.02 | 10.52 | 0.015 |
| ss 1.7 V -10 C | 3.13 | 11.48 | 0.013 |
| ff 1.9 V 70 C | 3.16 | 11.19 | 0.016 |

ref_check (`signoff sim signoff/adc.toml ref_check --corner CORNER`) keeps its accuracy figures. bus_settle_us is 0.3 to 0.4 us longer at tt and ss, because the loads of ref_check hold the PMOS gates low at the start, so the kick does not fire there and the master alone charges vrn.

| corner | ref_error_pct | ref_cm_na | unit_sink_error_pct | unit_source_error_pct | ref_settle_ns | bus_settle_us |
|---|---|---|---|---|---|---|
| tt, before | 0.020 | -1.0 | -0.068 | -0.013 | 4.7 | 2.46 |
| tt | 0.019 | -1.0 | -0.059 | 0.014 | 4.8 | 2.78 |
| ss, before | 0.048 | -1.9 | -0.106 | -0.100 | 5.5 | 2.52 |
| ss | 0.048 | -1.8 | -0.096 | -0.075 | 5.6 | 2.96 |
| ff, before | 0.018 | 0.7 | -0.064 | 0.061 | 3.8 | 2.48 |
| ff | 0.022 | 0.5 | 0.065 | 0.062 | 3.9 | 1.75 |

In the whole converter at tt the bus is up at 2 us (vrn 0.644 V against 0.649 V). While the clocks run, vrn and vbn still move by 2 to 3 mV and vcn sits near 0.92 to 0.94 V instead of 1.005 V, which the converter testbenches should check.
