* Pipelined ADC top
.subckt adc7 inp inn phi1 phi2 imaster d1 d2 d3 d4 d5 d6 d7 p1 vdd vss

* clocks and bias
* p1 also leaves the cell as the logic clock (clk_logic)
xphase phi1 phi2 p1 p1b p1d p1db p2 p2b p2d p2db vdd vss phase_gen
xbias imaster vbn vcn vbp vcp vrn vrnc vrp vrpc vdd vss ref_master

* input sample/hold
xpre inp inn a1p a1n b1p b1n p2 p2d p1 p1d vbn vcn vbp vcp vdd vss pre_csh

* stage 1
xcsha1 a1p a1n a2p a2n b2p b2n p1 p1d p2 p2d vbn vcn vbp vcp vdd vss csha
xccmp1 b1p b1n a1p a1n d1 db1 p1 p1d p2 p2d vbn vcn vbp vcp vdd vss ccmp
xrefa1 a2p a2n d1 db1 vrp vrpc vrn vrnc vdd vss ref_slave
xrefb1 b2p b2n d1 db1 vrp vrpc vrn vrnc vdd vss ref_slave

* stage 2
xcsha2 a2p a2n a3p a3n b3p b3n p2 p2d p1 p1d vbn vcn vbp vcp vdd vss csha
xccmp2 b2p b2n a2p a2n d2 db2 p2 p2d p1 p1d vbn vcn vbp vcp vdd vss ccmp
xrefa2 a3p a3n d2 db2 vrp vrpc vrn vrnc vdd vss ref_slave
xrefb2 b3p b3n d2 db2 vrp vrpc vrn vrnc vdd vss ref_slave

* stage 3
xcsha3 a3p a3n a4p a4n b4p b4n p1 p1d p2 p2d vbn vcn vbp vcp vdd vss csha
xccmp3 b3p b3n a3p a3n d3 db3 p1 p1d p2 p2d vbn vcn vbp vcp vdd vss ccmp
xrefa3 a4p a4n d3 db3 vrp vrpc vrn vrnc vdd vss ref_slave
xrefb3 b4p b4n d3 db3 vrp vrpc vrn vrnc vdd vss ref_slave

* stage 4
xcsha4 a4p a4n a5p a5n b5p b5n p2 p2d p1 p1d vbn vcn vbp vcp vdd vss csha
xccmp4 b4p b4n a4p a4n d4 db4 p2 p2d p1 p1d vbn vcn vbp vcp vdd vss ccmp
xrefa4 a5p a5n d4 db4 vrp vrpc vrn vrnc vdd vss ref_slave
xrefb4 b5p b5n d4 db4 vrp vrpc vrn vrnc vdd vss ref_slave

* stage 5
xcsha5 a5p a5n a6p a6n b6p b6n p1 p1d p2 p2d vbn vcn vbp vcp vdd vss csha
xccmp5 b5p b5n a5p a5n d5 db5 p1 p1d p2 p2d vbn vcn vbp vcp vdd vss ccmp
xrefa5 a6p a6n d5 db5 vrp vrpc vrn vrnc vdd vss ref_slave
xrefb5 b6p b6n d5 db5 vrp vrpc vrn vrnc vdd vss ref_slave

* stage 6
xcsha6 a6p a6n a7p a7n b7p b7n p2 p2d p1 p1d vbn vcn vbp vcp vdd vss csha
xccmp6 b6p b6n a6p a6n d6 db6 p2 p2d p1 p1d vbn vcn vbp vcp vdd vss ccmp
xrefa6 a7p a7n d6 db6 vrp vrpc vrn vrnc vdd vss ref_slave
xrefb6 b7p b7n d6 db6 vrp vrpc vrn vrnc vdd vss ref_slave

* stage 7
xccmp7 b7p b7n a7p a7n d7 db7 p1 p1d p2 p2d vbn vcn vbp vcp vdd vss ccmp
xdummy7 a7p a7n p2b vbn vcn vbp vcp vdd vss dummy_rx

* wire loads, 20 fF a line, 100 fF a clock and 100 fF a bias bus line
cw_a1p a1p vss 20f
cw_a1n a1n vss 20f
cw_b1p b1p vss 20f
cw_b1n b1n vss 20f
cw_a2p a2p vss 20f
cw_a2n a2n vss 20f
cw_b2p b2p vss 20f
cw_b2n b2n vss 20f
cw_a3p a3p vss 20f
cw_a3n a3n vss 20f
cw_b3p b3p vss 20f
cw_b3n b3n vss 20f
cw_a4p a4p vss 20f
cw_a4n a4n vss 20f
cw_b4p b4p vss 20f
cw_b4n b4n vss 20f
cw_a5p a5p vss 20f
cw_a5n a5n vss 20f
cw_b5p b5p vss 20f
cw_b5n b5n vss 20f
cw_a6p a6p vss 20f
cw_a6n a6n vss 20f
cw_b6p b6p vss 20f
cw_b6n b6n vss 20f
cw_a7p a7p vss 20f
cw_a7n a7n vss 20f
cw_b7p b7p vss 20f
cw_b7n b7n vss 20f
cw_clk_logic p1 vss 100f
cw_p2 p2 vss 100f
cw_p1d p1d vss 100f
cw_p2d p2d vss 100f
cw_p2b p2b vss 100f
cw_d1 d1 vss 20f
cw_d2 d2 vss 20f
cw_d3 d3 vss 20f
cw_d4 d4 vss 20f
cw_d5 d5 vss 20f
cw_d6 d6 vss 20f
cw_d7 d7 vss 20f
cw_db1 db1 vss 20f
cw_db2 db2 vss 20f
cw_db3 db3 vss 20f
cw_db4 db4 vss 20f
cw_db5 db5 vss 20f
cw_db6 db6 vss 20f
cw_vbn vbn vss 100f
cw_vcn vcn vss 100f
cw_vbp vbp vss 100f
cw_vcp vcp vss 100f
cw_vrn vrn vss 100f
cw_vrnc vrnc vss 100f
cw_vrp vrp vss 100f
cw_vrpc vrpc vss 100f
.ends
