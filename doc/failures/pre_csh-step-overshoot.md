# pre_csh: overshoot after a full-scale step

With a 2 uA conveyor the pre_csh loop cut off on a full-scale step. The holder excess then charged the 5 pF sensor, and paying that charge back made the held value overshoot by up to 30%, so the sender of the csha bench was far off its input. The pre_csh conveyor now runs at 6 to 10 uA and stays on through a full-scale step, and the loop settles linearly. Its power rose above the 72 uA budget as a result.
