# csha: one side locked with its holder cut off

With the input sink carrying the holder's current and the conveyor's quiescent current returned by a half-size static sink, cm started about 0.15 V low in csha_gain and the common-mode loop needed microseconds to recover. A +4 uA sample then exceeded both sinks, the loop raised the held gate to the 1 V that the nfet sampling switch can pass, and there the switch turned off and that side stayed locked for many periods. The held gates and cm are now defined in the operating point (off pfets to ref and vsn), and the static sink was sized to the conveyor's quiescent current so that cm rests near vsn from the start.
