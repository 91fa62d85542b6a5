# csha: sink units longer than the kit's model bins

The first sink units were drawn as single nfets of L=50 um for 1000 um2 at gm/Id 4. The kit bins nfet_01v8 and pfet_01v8 only up to L=20.2 um, so ngspice stopped with "could not find a valid modelname". Every nfet unit is now a stack of three W=16 L=20 devices, which gives 960 um2 at about gm/Id 5. The stack is one unit, and each unit is still a separate set of instances.
