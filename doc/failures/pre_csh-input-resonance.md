# pre_csh: input resonance with the 5 pF sensor

The booster that regulates the input node makes that node look like an inductor of about 20 uH. With the 5 pF sensor it resonated near 16 MHz, and the sample loop gain rose back to +1.9 dB there with 199 degrees of phase, so the pre_csh oscillated while tracking although the phase margin at the first crossing read 77 degrees. Shorter conveyor and booster devices (a faster booster and a larger conveyor gm) moved the resonance up, and the input switch resistance of about 350 ohm damps it. The gain margin is now about 10 dB at tt.
