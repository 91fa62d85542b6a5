# pre_csh: lower phase margin in hold

The holder gate tracks in both phases, but in hold it loses the copy gates, so the loop crossover rose by 1.75 times and the hold-phase margin fell to 30 to 36 degrees with a 1.5 pF capacitor on the holder gate (loop opened on a netlist whose break switch took clk_td in place of clk_t). A 1.8 pF stand-in capacitor now joins the holder gate while clk_t is low, so the gate carries about the same capacitance in both phases. The margins are 58 to 62 degrees in hold and 53 to 58 degrees in track, with a crossover near 5 MHz.
