# Bench bias leakage pulled the comparator inputs down

The first bench fed the bias bus from 1 uA sources with 10 Meg in parallel. The resistor added about 0.1 uA to each 1 uA diode, so every sink in the bench sender ran 10% high, and each line carried about -1.5 uA at zero input. The comparator input nodes fell to 0.51 V, and the input diodes nearly turned off. The benches now take the bias bus from ref_master and the reference pairs from ref_slave, and the sender sinks have their own long-device gate fed at 14 uA.
