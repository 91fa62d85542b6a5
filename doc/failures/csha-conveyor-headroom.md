# csha: conveyor in triode behind a plain pfet diode

The first sample loop sensed the conveyor current in a plain pfet diode. That diode sits about 1.05 V below vdd at tt, so its node rested near 0.75 V, only 60 mV above the regulated input node, and the conveyor ran in triode with no margin. In a transient the loop lost its gain and the pre_csh output rang at about 14 MHz. The diode gate is now taken one nfet Vgs below its drain through a level-shift device, so the conveyor drain rests near 1.4 V at every corner.
