# pre_csh: integrator windup after a full-scale step

A second integrator on the sensed current raised the dc loop gain above 100 dB, but it wound up while the loop slewed through a full-scale step and left a slow tail of 2 to 5% at the next sample. Fed by both sides alike, it also put three integrators in the common-mode loop (27 degrees of margin) and kept the cell in a slow relaxation oscillation after start-up. It was removed in favour of the cascoded fold mirror.
