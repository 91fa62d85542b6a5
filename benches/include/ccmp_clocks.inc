* Comparator clocks at the converter phases

* drive the clocks, auto-zero on phi2 and compare on phi1
* compare_start is the rise of phi1 in the second period, where the comparison under test begins.
.param clock_period=500n phi1_delay=249.5n compare_start={phi1_delay + clock_period}
.csparam compare_start={compare_start}
Vphi2 phi2_src vss PULSE({vdd} 0 224.5n 1n 1n 274n {clock_period})
Vphi1 phi1_src phi1_cut PULSE(0 {vdd} {phi1_delay} 1n 1n 224n {clock_period})

* end the comparison of the second period at strobe_width
* Only that period is cut, so a run with a short strobe matches a full one up to its strobe.
.param cut_start={compare_start + 1n + min(strobe_width, 222n)}
.param cut_level={strobe_width < 223n ? vdd : 0}
Vcut phi1_cut vss PWL(0 0 {cut_start} 0 {cut_start + 1n} {-cut_level} {compare_start + 225n} {-cut_level} {compare_start + 226n} 0)
Rphi2 phi2_src phi2 100
Rphi1 phi1_src phi1 100
Xclocks phi1 phi2 clk_c p1b clk_cd p1db clk_a clk_rx clk_ad p2db vdd vss phase_gen

* load the clocks like the other blocks on them
Cclk_c clk_c vss 300f
Cclk_a clk_a vss 300f
Cclk_cd clk_cd vss 200f
Cclk_ad clk_ad vss 200f
