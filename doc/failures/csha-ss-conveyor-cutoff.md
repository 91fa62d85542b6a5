# csha: conveyor cut off at ss

The quiescent conveyor current was the small difference between the loop output pull-up and the folded level-shift current, about 2 uA at tt and zero at ss. At ss the common-mode loop then settled with the conveyor cut off, and the sample loop read a phase margin of -61 degrees. A pull-up derived from the input clamp also helped hold that state. The clamp mirror was removed and the pull-up raised to 7 uA, which gives a conveyor current of 2.4 to 3.7 uA over the three corners.
