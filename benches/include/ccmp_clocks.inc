* Comparator clocks at the converter phases

* drive the clocks, auto-zero on phi2 and compare on phi1
Vphi2 phi2_src vss PULSE({vdd} 0 224.5n 1n 1n 274n 500n)
Vphi1 phi1_src phi1_cut PULSE(0 {vdd} 249.5n 1n 1n 224n 500n)

* end the comparison of the second period at strobe_width
* Only that period is cut, so a run with a short strobe matches a full one up to its strobe.
.param cut_start={750.5n + min(strobe_width, 222n)}
.param cut_level={strobe_width < 223n ? vdd : 0}
Vcut phi1_cut vss PWL(0 0 {cut_start} 0 {cut_start + 1n} {-cut_level} 974.5n {-cut_level} 975.5n 0)
Rphi2 phi2_src phi2 100
Rphi1 phi1_src phi1 100
Xclocks phi1 phi2 clk_c p1b clk_cd p1db clk_a clk_rx clk_ad p2db vdd vss phase_gen

* load the clocks like the other blocks on them
Cclk_c clk_c vss 300f
Cclk_a clk_a vss 300f
Cclk_cd clk_cd vss 200f
Cclk_ad clk_ad vss 200f
