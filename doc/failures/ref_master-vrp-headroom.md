# ref_master: no room under the vrp diode at ss

A slave source at gm/Id 5 needs 1.49 V of |Vgs| at ss, 1.7 V and -10 C (not the 1.0 to 1.2 V first assumed), so the vrp diode sits at 0.21 V and a slave-density sink (saturation voltage 0.20 V, plus a cascode) cannot feed it. The vrp leg now hangs on uncascoded sinks at gm/Id 18 (0.08 V saturation voltage) that copy a master diode of the same devices.

With the master diode drain at its own gate (0.59 V at tt) and the leg sinks at vrp (0.35 V), every reference came out 2.5% low at tt, because the sinks of that version (W=40 L=8) changed by about 5% per volt of drain voltage. Four nfet level shifts in the vrp leg make vrpg one Vgs above vrp, and vrpg drives a cascode on the master diode at the same current density, so the master drain follows vrp at every corner. ref_error_pct fell to 0.02 to 0.08% (`signoff sim signoff/adc.toml ref_check --corner CORNER`).
