# Gm2 tail left saturation at the slow corner

At ss, 1.7 V and -10 C the Gm2 tail (a unit PMOS on vbp) kept only 6 mV of Vds above its saturation voltage, because the Rm1 outputs sit at vdd less one strong PMOS gate drop and the pair above them needs most of what is left. The tail is now a W=12 L=2 device biased from its own W=8 L=2 diode, fed by a unit sink, so it runs with a low saturation voltage. At ss it keeps 0.10 V of headroom with the bias bus from ref_master. The Rm3 folded copies were doubled at the same time to bring the Rm3 storage nodes below 0.5 V.
