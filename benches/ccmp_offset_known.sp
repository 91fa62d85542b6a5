Comparator offset bench with a known 40 nA offset current
* shunt every node with 1 Tohm
* Without it the operating point after a reset fails to converge for some mismatch
* seeds at ss and the run stalls; 1 pA per volt moves the offset by about 0.01 nA.
.option rshunt=1e12
.param known_offset=40n
.param sig_prev=1u sig_test=0 strobe_width=224n
.csparam known_offset={known_offset}
.csparam vdd_level={vdd}

* feed the comparator from its own source
Vdd vdd 0 {vdd}
Vdd_dut vdd_dut 0 {vdd}
Vss vss 0 0

* make the bias bus from the 8 uA master
Imaster vss master_src 8u
Rmaster master_src vss 10Meg
Vmaster master_src imaster 0
Xmaster imaster vbn vcn vbp vcp vrn vrnc vrp vrpc vdd vss ref_master

* load the bus like the rest of the converter
Cvbn vbn vss 5p
Cvcn vcn vss 1.5p
Cvbp vbp vss 10p
Cvcp vcp vss 3p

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

* bias the sender sinks
* Long devices keep the two copies about as well matched as in a real CSHA.
Isender_vn vdd sender_vn 14u
Rsender_vn vdd sender_vn 10Meg
Xsender_vn_cas sender_vn vcn sender_vn_mid vss sky130_fd_pr__nfet_01v8 W=56 L=1 ad=16.24 as=16.24 pd=112.6 ps=112.6
Xsender_vn sender_vn_mid sender_vn vss vss sky130_fd_pr__nfet_01v8 W=56 L=8 ad=16.24 as=16.24 pd=112.6 ps=112.6

* step the held sender currents early in auto-zero, while the sender tracks
Isig_p gate_p vss PWL(0 {18u+sig_prev/2} 505n {18u+sig_prev/2} 515n {18u+sig_test/2})
Isig_n gate_n vss PWL(0 {10u-sig_prev/2} 505n {10u-sig_prev/2} 515n {10u-sig_test/2})
Rsig_p gate_p vss 10Meg
Rsig_n gate_n vss 10Meg
Xhold_cas_p gate_p vcp hold_mid_p vdd sky130_fd_pr__pfet_01v8 W=28 L=1 ad=8.12 as=8.12 pd=56.58 ps=56.58
Xhold_p hold_mid_p gate_p vdd vdd sky130_fd_pr__pfet_01v8 W=56 L=4 ad=16.24 as=16.24 pd=112.6 ps=112.6
Xhold_cas_n gate_n vcp hold_mid_n vdd sky130_fd_pr__pfet_01v8 W=28 L=1 ad=8.12 as=8.12 pd=56.58 ps=56.58
Xhold_n hold_mid_n gate_n vdd vdd sky130_fd_pr__pfet_01v8 W=56 L=4 ad=16.24 as=16.24 pd=112.6 ps=112.6

* hold the previous stage's decision at one
Vref_d ref_d_src vss {vdd}
Vref_db ref_db_src vss 0
Rref_d ref_d_src ref_d 100
Rref_db ref_db_src ref_db 100

* build copy A of the sender
* Each line carries its held current less a 14 uA bias sink and one side of its
* reference pair (sink on p, source on n), which leaves half the input on it.
Xa_src_p a_sp gate_p vdd vdd sky130_fd_pr__pfet_01v8 W=56 L=4 ad=16.24 as=16.24 pd=112.6 ps=112.6
Xa_cas_p a_out_p vcp a_sp vdd sky130_fd_pr__pfet_01v8 W=28 L=1 ad=8.12 as=8.12 pd=56.58 ps=56.58
Xa_snk_p a_kp sender_vn vss vss sky130_fd_pr__nfet_01v8 W=56 L=8 ad=16.24 as=16.24 pd=112.6 ps=112.6
Xa_sncas_p a_out_p vcn a_kp vss sky130_fd_pr__nfet_01v8 W=14 L=1 ad=4.06 as=4.06 pd=28.58 ps=28.58
Xa_src_n a_sn gate_n vdd vdd sky130_fd_pr__pfet_01v8 W=56 L=4 ad=16.24 as=16.24 pd=112.6 ps=112.6
Xa_cas_n a_out_n vcp a_sn vdd sky130_fd_pr__pfet_01v8 W=28 L=1 ad=8.12 as=8.12 pd=56.58 ps=56.58
Xa_snk_n a_kn sender_vn vss vss sky130_fd_pr__nfet_01v8 W=56 L=8 ad=16.24 as=16.24 pd=112.6 ps=112.6
Xa_sncas_n a_out_n vcn a_kn vss sky130_fd_pr__nfet_01v8 W=14 L=1 ad=4.06 as=4.06 pd=28.58 ps=28.58
Xa_ref a_out_p a_out_n ref_d ref_db vrp vrpc vrn vrnc vdd vss ref_slave

* meter copy A ahead of every receiver
Vmeter_ap a_out_p line_ap 0
Vmeter_an a_out_n line_an 0

* build copy B of the sender
Xb_src_p b_sp gate_p vdd vdd sky130_fd_pr__pfet_01v8 W=56 L=4 ad=16.24 as=16.24 pd=112.6 ps=112.6
Xb_cas_p line_bp vcp b_sp vdd sky130_fd_pr__pfet_01v8 W=28 L=1 ad=8.12 as=8.12 pd=56.58 ps=56.58
Xb_snk_p b_kp sender_vn vss vss sky130_fd_pr__nfet_01v8 W=56 L=8 ad=16.24 as=16.24 pd=112.6 ps=112.6
Xb_sncas_p line_bp vcn b_kp vss sky130_fd_pr__nfet_01v8 W=14 L=1 ad=4.06 as=4.06 pd=28.58 ps=28.58
Xb_src_n b_sn gate_n vdd vdd sky130_fd_pr__pfet_01v8 W=56 L=4 ad=16.24 as=16.24 pd=112.6 ps=112.6
Xb_cas_n line_bn vcp b_sn vdd sky130_fd_pr__pfet_01v8 W=28 L=1 ad=8.12 as=8.12 pd=56.58 ps=56.58
Xb_snk_n b_kn sender_vn vss vss sky130_fd_pr__nfet_01v8 W=56 L=8 ad=16.24 as=16.24 pd=112.6 ps=112.6
Xb_sncas_n line_bn vcn b_kn vss sky130_fd_pr__nfet_01v8 W=14 L=1 ad=4.06 as=4.06 pd=28.58 ps=28.58
Xb_ref line_bp line_bn ref_d ref_db vrp vrpc vrn vrnc vdd vss ref_slave

* add wire loads
Cw_ap line_ap vss 15f
Cw_an line_an vss 15f
Cw_bp line_bp vss 15f
Cw_bn line_bn vss 15f
Cw_d d vss 30f
Cw_db db vss 30f

* load copy A with the next CSHA input outside auto-zero
Xrx_sw_p line_ap clk_rx rx_p vss sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xrx_sw_n line_an clk_rx rx_n vss sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xrx_src_p rx_sp vbp vdd vdd sky130_fd_pr__pfet_01v8 W=20 L=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
Xrx_cas_p rx_p vcp rx_sp vdd sky130_fd_pr__pfet_01v8 W=20 L=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
Xrx_diode_p rx_p rx_p vss vss sky130_fd_pr__nfet_01v8 W=10 L=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
Xrx_src_n rx_sn vbp vdd vdd sky130_fd_pr__pfet_01v8 W=20 L=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
Xrx_cas_n rx_n vcp rx_sn vdd sky130_fd_pr__pfet_01v8 W=20 L=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
Xrx_diode_n rx_n rx_n vss vss sky130_fd_pr__nfet_01v8 W=10 L=2 ad=2.9 as=2.9 pd=20.58 ps=20.58

* place the comparator
Xdut line_bp line_bn line_ap line_an d db clk_c clk_cd clk_a clk_ad vbn vcn vbp vcp vdd_dut vss ccmp

* pull the known offset current from line ap after its meter
Iknown line_ap vss {known_offset}

.control
save v(d) i(vmeter_ap) i(vmeter_an)

* keep defaults in the const plot
* A measure that fails leaves no vector in its own plot, so the name then reads
* these defaults (-1 for a decision) and the run is marked invalid.
setplot const
let decision = -1
let current_p = 0
let current_n = 0
let valid = 1

* measure the sender's own differential error at zero input
* Read it in the first 100 ns of auto-zero, because the lines carry only DC here.
alterparam sig_prev = 0
alterparam sig_test = 0
reset
tran 2n 100n
meas tran current_p avg i(vmeter_ap) from=50n to=100n
meas tran current_n avg i(vmeter_an) from=50n to=100n
set error_text = "$&current_p - $&current_n"
setplot const
destroy all
let sender_error = $error_text
echo "sender error at zero input: $&sender_error A"

* search from a previous input above, then below
* Each side steps out from its first guess, doubling the step until d flips, and
* then halves the bracket down to the resolution. The input is read on the copy A
* meters, because after the twin-copy auto-zero the comparator decides on copy A.
let resolution = 1.5n
let side = 0
let threshold = vector(2)
let guess = -sender_error
let first_stride = 12n
foreach previous 1u -1u
  let middle = guess
  let stride = first_stride
  let low = 0
  let high = 0
  let low_seen = 0
  let high_seen = 0
  let current_low = 0
  let current_high = 0
  let step = 0
  let searching = 1
  while searching > 0
    alterparam sig_prev = $previous
    alterparam sig_test = $&middle
    reset
    tran 2n 1u
    meas tran decision find v(d) at=995n
    meas tran current_p avg i(vmeter_ap) from=900n to=970n
    meas tran current_n avg i(vmeter_an) from=900n to=970n
    set decision_text = "$&decision"
    set current_text = "$&current_p - $&current_n"
    setplot const
    destroy all
    let step = step + 1
    let decided = $decision_text
    let input_current = $current_text
    echo "previous $previous step $&step input $&input_current d $&decided"

    * keep the closest input on each side of the threshold
    if decided < -0.5
      let valid = 0
      let searching = 0
    end
    if decided > vdd_level / 2
      let high = middle
      let high_seen = 1
      let current_high = input_current
    else
      let low = middle
      let low_seen = 1
      let current_low = input_current
    end

    * pick the next input
    if low_seen = 0
      let middle = high - stride
      let stride = 2 * stride
    end
    if high_seen = 0
      let middle = low + stride
      let stride = 2 * stride
    end
    * Stop just above the resolution, because rounding can leave the last bracket
    * slightly wider than it and cost one more run.
    if low_seen = 1 & high_seen = 1
      let middle = (low + high) / 2
      if high - low < 1.05 * resolution
        let searching = 0
      end
    end
    if step >= 16
      let searching = 0
    end
  end

  * start the other side at this threshold
  if low_seen = 0 | high_seen = 0
    let valid = 0
  end
  let threshold[side] = (current_low + current_high) / 2
  let guess = (low + high) / 2
  let first_stride = resolution
  let side = side + 1
end

* report the mean of both thresholds
let offset = 1e9 * (threshold[0] + threshold[1]) / 2
let hysteresis = 1e9 * (threshold[0] - threshold[1])
if valid = 0
  let offset = 1e6
  echo "search did not bracket the threshold"
end
if known_offset = 0
  echo "offset_na = $&offset"
else
  echo "offset_known_na = $&offset"
end
echo "hysteresis_na = $&hysteresis"
rusage totalcputime
.endc
.end
