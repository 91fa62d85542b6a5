# ref_master: unit sinks 22% low

The first ref_master built its master diode from one nfet of W=8 L=2 with a W=8 L=1 cascode. A unit sink (W=1 L=2 with a W=1 L=1 cascode) on vbn and vcn then carried 0.77 uA instead of 1 uA at tt, and the unit source on vbp and vcp carried 1.19 uA. The kit models narrow-width effects, so one W=8 device does not behave as eight W=1 devices. Every mirror that must follow the unit rule is now built from separate W=1 (nfet) and W=2 (pfet) instances, and the unit errors dropped below 0.1% at all three corners.
