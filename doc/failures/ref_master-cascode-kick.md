# ref_master: line settling spoiled by the cascode gates

With vrpc and vrnc each made by one diode at 1 uA, the twelve pairs switching together kicked vrpc by 2 mV and vrnc by 4 mV, and the source current on the line took 36 to 60 ns to settle to 4 nA at tt (ref_settle_ns), against 20 ns. Both gates now come from four diodes at 1 uA each and carry a 2 pF MIM capacitor to their rail. ref_settle_ns is 9 to 12 ns at the three corners.
