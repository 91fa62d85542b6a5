# csha: gain error from the loop output resistance

With an uncascoded nfet mirror driving the loop output, the dc loop gain was about 50 dB and the pre_csh copies came out 0.26% low. The error is the part of the input that the conveyor keeps instead of the holder, about one over the loop gain. A cascode on vcn at the loop output raised the dc gain to 75 dB and the copy error to under 0.01%.
