# pre_csh: start-up clamp from a replica had no headroom at ss

The first start-up circuit lifted vsink and cm with nfet followers whose gates came from replica stacks (a 90 % replica of the sink, a diode of the follower size on top, fed by a pfet from the supply). At tt the held error settled from the second sample. At ss (1.7 V, -10 C) the stack top needed about 1.6 V, so the feeding pfet fell into triode, the replica carried 0.54 uA instead of about 1 uA and the clamp stopped near 60 % of the final current. cm then crept up on the 1 uA of cmfb, and the kick held until 8 us, where its release moved the held value by 0.5 LSB.

The followers were replaced by pfet current sources of about 20 uA, switched by the detectors themselves. A pump stops when its detector falls, 60 to 100 mV short of the final value, and cmfb and the sink diode take the rest.
