# csha: conveyor cut-off in the tracking rebuild

The first version of the tracking csha had a class A conveyor with about 1.3 uA of quiescent current. When a sample phase starts, the input current arrives together with the charge of the copy gates, which still hold the previous sample, so the holder current jumps the wrong way on an opposite step. On a step that raised the input current the conveyor cut off, the input node rose to 1.2 V, the sender's cascode lost its headroom and the line current collapsed. The loop output then slewed the holder gate up with only its 4 uA bias and the 1 uA overflow, at about 1.6 mV/ns. gain_error_step_pct was -1.36 % at tt (csha_gain, on the uncommitted first version).

A sensor at the input node alone, mirrored four times onto the loop output, slewed the gate fast but overshot until the holder cut off, because the input node stayed high while the line recovered. The fix is a diode at the input node that takes the excess within about 0.2 V, with a copy of it mirrored four times onto the loop output. Both carry about 0.7 uA in regulation. The step error then fell to +0.14 % at tt (csha_gain, commit 1287636).
