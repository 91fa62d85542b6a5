# csha: held gain 9% low at ss

At ss, 1.7 V and -10 C the csha gain in the clocked bench was 1.82 for small inputs although its dc gain was 2.00. In hold the holders were steered to a shared diode near 0.8 V through two nfet switches in series, which barely turn on there with their sources that high. The holder cascodes left saturation, their drains rose to 1.57 V and the held gates moved by 2 mV. The holders are now steered to ground, where the switches are fully on and the cascodes stay saturated, and the ss gain is within 0.3% of 2.
