# ref_master: vrp too slow with full-size pairs

With every pair at the stage 1 size, vrp carries 25 slave-size sources (twelve pairs, eight in the leg, four for vrn and one for vbn), so a 32 uA leg gave a time constant of about 0.7 us, and the stage 1 reference reached 0.05% only 6.3 us after the start of a 1 us ramp at ss (ref_power_up). The leg now carries 64 uA in sixteen sources, which brings the time constant near 0.4 us and costs 32 uA of supply. The master gate devices were halved to W=28 L=5.6 (the gate settles in about 0.15 us), vbn gets extra current while start is high, and vrn is lifted by a follower, so the reference now reaches 0.05% at 3.8 us at ss.
