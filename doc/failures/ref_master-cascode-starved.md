# ref_master: master diode starved at power-up

In ref_power_up at ss the master gate rose 72 mV above its final value at 2 us, and the gm/Id 18 sinks then dragged vrp 90 mV low. While the vrp leg is still off, vrpg (the gate of the master cascode) has no path of its own, and the kicks on the cascode gates pulled it down to -0.25 V, so the master cascode cut off and the master current charged the master gate. The vrp kick had not fired either, because its sense load sat on the master gate, which was still low. The sense load is now gated by start, a pull-up lifts vrpg for as long as the vrp kick runs, and the kick releases while vrp is still above its final value.
