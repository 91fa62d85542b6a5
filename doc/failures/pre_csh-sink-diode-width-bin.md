# pre_csh: wider sink diode fell into another model bin

To speed up vsink, its diode was first widened from two W=2 L=14 nfets in series (1 uA) to two W=8 L=14 nfets fed by one W=8 L=8 pfet (4 uA). The W=8 devices fall into other model width bins than the W=2 devices of the vbl diode and the sink stack. vsink moved from 0.898 V to 0.844 V at tt and the cell current fell from 107 to 90 uA, so every copy sink carried the wrong current. The diode is now four separate W=2 stacks fed by four W=2 L=8 pfets, which gives back 0.898 V.
