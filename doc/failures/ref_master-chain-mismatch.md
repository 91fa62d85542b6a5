# ref_master: reference error from mismatch

With mismatch (5 seeds at tt) the first ref_master put the slave currents 1.2 to 3.0% off half the master current, and source minus sink was 33 to 181 nA. The path from imaster to vrn and vrp ran through unit-size mirrors (W=1 L=2 nfet, W=2 L=2 pfet) with about 4% current mismatch each. Every slave shares vrn and vrp, so the error is a gain error of the whole converter.

## Fix

The master now flows into a cascoded diode of two slave-size sinks (W=32 L=16 with W=4 L=1 cascodes, 4 uA each), and vrn is that diode's gate. Four slave-size sinks on the same gate feed a diode of four slave-size sources (W=48 L=12 with W=8 L=1 cascodes), which makes vrp. Two more slave-size sources on vrp feed eight unit diodes for vbn, and the rest of the unit bus is built as before. The bus voltages moved by less than 1 mV and the cell takes 40 uA with the master, down from 48 uA.

The big gates cannot be slewed by the master alone, and vrp, vrpc and vrnc can all rest at a rail at power-up. A start-up kick (sensed on vrn) pulls vrp and vrpc down and adds current into imaster until vrn is up, after which it sits within 2 mV of vss.

## Results

You can reproduce these with `signoff sim signoff/adc.toml ref_check --corner tt --samples 5` (and `--samples 10`, `--corner ss_1v7_m10`, `--corner ff_1v9_70`).

| case | ref_error_pct | ref_cm_na | bus_settle_us |
|---|---|---|---|
| tt, no mismatch | 0.020 | -1.0 | 2.46 |
| ss 1.7 V -10 C | 0.048 | -1.9 | 2.52 |
| ff 1.9 V 70 C | 0.018 | 0.7 | 2.48 |
| ss 1.7 V 70 C | 0.026 | -0.9 | 2.67 |
| ff 1.9 V -10 C | 0.019 | -1.2 | 2.24 |
| tt, 5 seeds | 0.23 to 0.65 | -16 to 32 | 2.43 to 2.47 |
| tt, 10 seeds | 0.10 to 0.80 | -16 to 32 | 2.43 to 2.48 |

## Still open

The per-slave error has a sigma of about 0.25% (sink) and 0.30% (source), so its 3-sigma value is about 0.8 to 0.9%, not under 0.5%. The slave's own devices contribute 0.21% and 0.25% at 1 sigma, which alone exceeds the 0.5% 3-sigma target. Meeting it would take larger slave devices (about three times the area) and more devices in the vrp path, which adds gate capacitance and slows the bus further. The 3-sigma source minus sink is about 40 nA.

The bus now settles in about 2.5 us at ss, slower than the 2 us aimed for, because vrn carries the master diode and the slaves (about 50 pF) at the master current. The power-up allowance of 10 samples (5 us) still covers it.
