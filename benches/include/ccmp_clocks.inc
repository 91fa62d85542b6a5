* Comparator clocks at the converter phases

* drive the clocks, auto-zero on phi2 and compare on phi1
Vphi2 phi2_src vss PULSE({vdd} 0 224.5n 1n 1n 274n 500n)
Vphi1 phi1_src vss PULSE(0 {vdd} 249.5n 1n 1n {strobe_width} 500n)
Rphi2 phi2_src phi2 100
Rphi1 phi1_src phi1 100
Xclocks phi1 phi2 clk_c p1b clk_cd p1db clk_a clk_rx clk_ad p2db vdd vss phase_gen

* load the clocks like the other blocks on them
Cclk_c clk_c vss 300f
Cclk_a clk_a vss 300f
Cclk_cd clk_cd vss 200f
Cclk_ad clk_ad vss 200f
