# ref_master: mirror devices in triode

With L=4 diodes for vcn and vcp, the unit sink drain sat at 0.12 V and the reference sink drain at 0.09 V, so the main devices were in triode and the slave sink gave 3.47 uA against 3.97 uA from the source (13% error). The cascode gate diodes were lengthened (vcn and vcp L=14, vrnc L=20, vrpc L=12), which puts every main device drain 0.23 to 0.33 V from its rail over the corners. The reference error fell to 0.11% or less.
