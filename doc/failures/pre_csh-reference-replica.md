# pre_csh: common-mode reference replica

A quarter-width replica of an output copy fell into another model width bin and set the line common mode 0.8 uA off, and as a plain diode at the low unit gate voltage it left its own sink in triode. The replica is now half a copy in the same width bin, closed through an nfet follower. The follower loop then oscillated and moved the reference by 0.3 V, so its high-impedance node carries a MOS capacitor and the follower runs at 2 uA.
