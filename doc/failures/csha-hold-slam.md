# csha: limit cycle from the hold state

In hold the input line is open while the holders still carry the held current. When a held current was above the input bias, the conveyor cut off, the booster railed and the loop output ran to a rail. At the next sample that state pulled the held gate to ground and the pre_csh never settled from start-up. The holders are now steered to ground while holding, so the conveyor carries the whole input bias and stays regulated, and the loop outputs are parked on their own pfet diodes during the hold phase. The input and the holders also reconnect together at the rise of the sample clock, so a repeated sample starts settled.
