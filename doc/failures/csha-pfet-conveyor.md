# csha: no room for a pfet conveyor

A class AB conveyor was tried as a pfet conveyor beside the nfet one, with its gate one nfet and one pfet diode drop below the booster output. In the operating point the diode string carried 26 nA instead of 0.5 uA and its sink sat at 4 mV. The pfet_01v8 threshold at these currents is about 0.95 V, so the pfet conveyor would need its gate below ground with its source on the 0.69 V input node, even with its body on its source. The pull-up side is made instead by a catch diode on the input node and a mirror of it onto the loop output.
