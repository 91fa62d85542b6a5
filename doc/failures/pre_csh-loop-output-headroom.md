# pre_csh: no room for a cascode on the loop output

The holder gate sits 0.19 to 0.35 V above ground over the swing at ss, so the pull-down on the loop output could not be cascoded with a biased cascode. The plain mirror output left 43 to 50 dB of loop gain and a gain error of 0.35 to 0.94%. The fold mirror now runs in weak inversion under a wide cascode whose gate comes from a stacked replica, which holds the mirror drain near 0.09 V and gives 60 to 68 dB and a held error of 0.1 to 0.2% over the corners.
