* Comparator threshold search at the converter phases

* shunt every node with 1 Tohm
* Without it the operating point after a reset fails to converge for some mismatch
* seeds at ss and the run stalls; 1 pA per volt moves the offset by about 0.01 nA.
.option rshunt=1e12
.param sig_prev=0 sig_test=0 strobe_width=224n d_prev=1 d_test=1
.csparam known_offset={known_offset}
.csparam d_flip={d_flip}
.csparam vdd_level={vdd}

* pull the known offset current from line ap after its meter
Iknown line_ap vss {known_offset}

* add the previous and the test input to the held currents
* The search alters these gains between runs, which needs no reset of the circuit.
Vprevious_shape previous_shape vss PWL(0 1 505n 1 515n 0)
Vtest_shape test_shape vss PWL(0 0 505n 0 515n 1)
Gprevious_p gate_p vss previous_shape vss 0
Gprevious_n vss gate_n previous_shape vss 0
Gtest_p gate_p vss test_shape vss 0
Gtest_n vss gate_n test_shape vss 0

* start every operating point from the bias bus of the first one
* Without it gmin and source stepping take about 5000 iterations on the start-up
* detector of ref_master, and at previous inputs of 1 uA source stepping can fail
* and leave the transient operating point stalled. The typical values below serve
* only the first operating point, at zero input, whose own bus then replaces them.
* KLU ignores nodesets here, so the bench keeps the default solver.
* The master pin sits about 0.3 V below vdd and the master gate near the vrn gate.
.param start_vbn=0.69 start_vcn=1.0 start_vbp=0.65 start_vcp=0.34 start_vrn=0.65
+ start_vrnc=0.99 start_vrp=0.59 start_vrpc=0.39
.nodeset v(vbn)={start_vbn} v(vcn)={start_vcn} v(vbp)={start_vbp} v(vcp)={start_vcp}
+ v(vrn)={start_vrn} v(vrnc)={start_vrnc} v(vrp)={start_vrp} v(vrpc)={start_vrpc}
+ v(xmaster.mg)={start_vrn} v(imaster)={vdd - 0.3} v(master_src)={vdd - 0.3}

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
save v(vbn) v(vcn) v(vbp) v(vcp) v(vrn) v(vrnc) v(vrp) v(vrpc)
tran 2n 100n
meas tran current_p avg i(vmeter_ap) from=50n to=100n
meas tran current_n avg i(vmeter_an) from=50n to=100n
set error_text = "$&current_p - $&current_n"

* keep its bias bus for the later operating points
foreach bus vbn vcn vbp vcp vrn vrnc vrp vrpc
  let level = v($bus)[0]
  alterparam start_$bus = $&level
end
setplot const
destroy all
let sender_error = $error_text
echo "sender error at zero input: $&sender_error A"
reset

* list the previous stage's decision in auto-zero and in comparison
* The first case holds it at one. With d_flip set, two more cases switch it in
* the gap before the comparison, and their thresholds are compared with the first.
set cases = ( 11 )
if d_flip > 0
  set cases = ( 11 01 10 )
end
let shift_worst = 0
let case_index = 0

foreach case $cases
  let code = $case
  let decision_az = floor(code / 10)
  let decision_cmp = code - 10 * decision_az
  if case_index > 0
    alterparam d_prev = $&decision_az
    alterparam d_test = $&decision_cmp
    reset
  end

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
      * run from the operating point at the previous input
      let level = $previous / 2
      alter gprevious_p gain = $&level
      alter gprevious_n gain = $&level
      let level = middle / 2
      alter gtest_p gain = $&level
      alter gtest_n gain = $&level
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
  if case_index = 0
    let offset_held = offset
    if known_offset = 0
      echo "offset_na = $&offset"
    else
      echo "offset_known_na = $&offset"
    end
    echo "hysteresis_na = $&hysteresis"
  else
    let shift = offset - offset_held
    echo "decisions $case threshold shift $&shift nA"
    if abs(shift) > abs(shift_worst)
      let shift_worst = shift
    end
  end
  let case_index = case_index + 1
end
if d_flip > 0
  echo "dflip_shift_na = $&shift_worst"
end
rusage totalcputime
.endc
