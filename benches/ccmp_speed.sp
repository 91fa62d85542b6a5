Comparator decision time on 62 nA after a full-scale opposite input
.param sig_prev=0 sig_test=0 strobe_width=224n d_prev=1 d_test=1
.csparam vdd_level={vdd}
.include $ROOT/benches/include/ccmp_fixture.inc
.include $ROOT/benches/include/ccmp_clocks.inc

.control
save v(d) v(clk_cd) i(vmeter_ap) i(vmeter_an)

* keep defaults in the const plot
* A measure that fails leaves no vector in its own plot, so the name then reads
* these defaults (-1 for a decision) and the run is marked invalid.
setplot const
let decision = -1
let decision_before = -1
let current_p = 0
let current_n = 0
let clock_time = 0
let output_time = 0
let valid = 1
let half = vdd_level / 2
let target = 62n

* set up each sign's worst case
* The previous period holds 16 uA of the other sign, so d must toggle. The previous
* stage's decision switches at the strobe before the comparison, in the direction
* whose settling tail opposes the sign under test.
let previous = vector(2)
let decision_az = vector(2)
let decision_cmp = vector(2)
let sender_error = vector(2)
let previous[0] = -16u
let previous[1] = 16u
let decision_az[0] = 1
let decision_cmp[0] = 0
let decision_az[1] = 0
let decision_cmp[1] = 1

* run the sender at zero input with the same previous input and switch
* Each run is kept, so that the sender's error can be read over any comparison
* window later. Up to the strobe a test run differs from it only by its input.
let window_start = 0
let side = 0
while side < 2
  let value = previous[side]
  alterparam sig_prev = $&value
  alterparam sig_test = 0
  let value = decision_az[side]
  alterparam d_prev = $&value
  let value = decision_cmp[side]
  alterparam d_test = $&value
  reset
  tran 0.5n 1u
  meas tran clock_time when v(clk_cd)=$&half rise=1 from=700n
  set clock_text = "$&clock_time"
  if side = 0
    set zero_run_0 = $curplot
  else
    set zero_run_1 = $curplot
  end
  setplot const
  let window_start = $clock_text
  let side = side + 1
end
echo "comparison window opens at $&window_start s"

* search the earliest strobe at which both signs decide correctly
* Moving the fall of phi1 moves the strobe and the end of the compare window together.
* A run whose metered input is not 62 nA within 10 % voids the figure.
* The strobe is never tried before the window has opened for 2 ns.
let short = window_start - compare_start + 2n
let long = 224n
let long_time = 0
let long_seen = 0
let step = 0
repeat 9
  if step = 0
    let width = long
  else
    let width = (short + long) / 2
  end
  alterparam strobe_width = $&width
  let both = 1
  let worst_delay = 0
  let side = 0
  while side < 2
    let sign = 1 - 2 * side
    let value = previous[side]
    alterparam sig_prev = $&value

    * cancel the sender's error over this comparison window
    let window_end = compare_start + width
    if side = 0
      setplot $zero_run_0
    else
      setplot $zero_run_1
    end
    meas tran current_p avg i(vmeter_ap) from=$&window_start to=$&window_end
    meas tran current_n avg i(vmeter_an) from=$&window_start to=$&window_end
    set error_text = "$&current_p - $&current_n"
    setplot const
    let sender_error[side] = $error_text

    let value = sign * target - sender_error[side]
    alterparam sig_test = $&value
    let value = decision_az[side]
    alterparam d_prev = $&value
    let value = decision_cmp[side]
    alterparam d_test = $&value
    reset
    tran 0.5n 1u
    set test_run = $curplot
    meas tran decision find v(d) at=995n
    meas tran decision_before find v(d) at=745n
    meas tran clock_time when v(clk_cd)=$&half rise=1 from=700n

    * meter the input over the same window
    * After the strobe copy A moves to the comparator's auto-zero input, so a window
    * after it would read another current.
    meas tran current_p avg i(vmeter_ap) from=$&window_start to=$&window_end
    meas tran current_n avg i(vmeter_an) from=$&window_start to=$&window_end
    let output_time = clock_time
    let toggled = 0
    if sign > 0 & decision > half & decision_before < half & decision_before > -0.5
      let toggled = 1
    end
    if sign < 0 & decision < half & decision > -0.5 & decision_before > half
      let toggled = 1
    end
    set toggled_text = "$&toggled"
    if toggled = 1
      meas tran output_time when v(d)=$&half cross=1 from=750n
    end
    set decision_text = "$&decision"
    set current_text = "$&current_p - $&current_n"
    set time_text = "$&output_time - $&clock_time"
    setplot const
    destroy $test_run
    let decided = $decision_text
    let input_current = $current_text
    let delay = $time_text
    let correct = $toggled_text
    if decided < -0.5
      let valid = 0
    end
    if abs(input_current - sign * target) > 0.1 * target
      let valid = 0
      echo "sign $&sign metered $&input_current A, outside 62 nA +- 10 %"
    end
    if correct = 0
      let both = 0
    end
    if delay > worst_delay
      let worst_delay = delay
    end
    let value = sender_error[side]
    echo "sign $&sign width $&width sender error $&value input $&input_current d $&decided delay $&delay"
    let side = side + 1
  end
  if step = 0 & both = 0
    let valid = 0
  end
  if both = 1
    let long = width
    let long_time = worst_delay
    let long_seen = 1
  else
    let short = width
  end
  let step = step + 1
end
if long_seen = 0
  let valid = 0
end

* report the worse sign at the earliest common strobe
let resolve_ns = long_time * 1e9
let strobe_ns = long * 1e9
if valid = 0
  let resolve_ns = 1e6
  echo "a run was void or a decision was wrong at the full comparison window"
end
echo "strobe_ns = $&strobe_ns"
echo "resolve_ns = $&resolve_ns"
.endc
.end
