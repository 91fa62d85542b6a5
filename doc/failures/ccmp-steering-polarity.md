# Comparator input steering inverted

In the first transient the comparator put copy B on its dummy during compare and on the Rm1 inputs during the gap, so the stage integrated the settling reference step and ignored the real input. The NAND that forms `clk_a OR (clk_c AND clk_cd)` was wired as if its output were the complement of that function. The NAND output now drives the input switches (`b_in`) and its inverter drives the dummy switches (`b_in_b`).
