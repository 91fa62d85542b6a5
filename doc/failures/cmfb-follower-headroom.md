# cmfb: buffered output could not reach the sink gate

A source follower was tried between the cmfb integrator and out, to slew the 10 pF of input sink gates quickly at power-up. The sinks at about gm/Id 5 need 0.95 to 1.05 V on their gate, and the follower needs its gate one body-affected threshold higher, so at 1.8 V the loop saturated at cm = 0.965 V with the holders at half their current, and at 1.7 V it could never work. The same test also showed that an nfet-only enable switch stops the integrator about 1 V. cmfb now integrates directly on out through a transmission gate, and the host defines cm in the operating point with an off pfet to vsn.
