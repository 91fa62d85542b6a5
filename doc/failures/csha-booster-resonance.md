# csha: input node loop peaking inside the sample loop

With the booster at 1 uA and the conveyor below 1 uA, the booster and conveyor loop around the input node peaked by 10 to 15 dB between 15 and 30 MHz. The sample loop then crossed unity near that peak and read phase margins from -227 to +3 degrees. A capacitor from the booster output to ground or to the input node made it worse. The booster now runs at 4 uA in the comparator's diode density, the conveyor rests near 3.7 uA and the follower is small, which gives 67 to 77 degrees at the three corners.
