# ref_master: master gate overshoot at power-up

A fill kick on the master gate that released when a quarter master device reached 1 uA overshot the gate by 25 mV at ss. The vrp leg sinks run at gm/Id 18, so they pulled 40% too much and dragged vrp 120 mV low, which then recovered at the leg's own 0.5 us time constant. The fill now releases when a full master device reaches the weak pull-up current, about 0.1 V below the final value, and the master current finishes the charge without overshoot.
