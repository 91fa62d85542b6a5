# Sample/hold cells

The sample/hold group contains four cells: pre_csh, csha, cmfb and dummy_rx. pre_csh takes the sensor current and holds it for the first stage, and each csha samples the residue on its input lines and holds twice that current on two output copies. cmfb keeps the common mode of both at zero, and dummy_rx terminates a line pair that no receiver owns.

## pre_csh sample loop

pre_csh uses a regulated current copier on each side of the pair. The input line enters a node that a booster and a conveyor hold at the Vgs of a unit nfet (about 0.69 V at tt, 0.73 V at ss and 0.61 to 0.65 V at ff). The conveyor current is sensed in a level-shifted pfet diode, folded down to an nfet mirror and mirrored onto the loop output, which drives the gate of a pfet holder through the sampling switch. The loop moves the held gate until the holder carries the input current plus its bias, so the input node does not move and the conveyor current stays constant. The held gate is stored on its own MIM capacitor and on the gates of the output copies.

Each output copy is a cascoded pfet copy of the holder with a cascoded nfet sink that removes the bias, so a line carries signal only. The copies of the p side drive the n lines and the copies of the n side drive the p lines, because a holder carries its bias minus its input.

While holding, the holders are steered to ground through a series pair of switches, and the loop outputs are parked on small pfet diodes. The input node then keeps its whole bias in the conveyor and stays regulated, so the next sample starts from a settled node. The input and the holders reconnect together at the rise of the sample clock.

## csha

Each side of the csha holds one pfet unit (W=21 L=14, about 6.4 uA at gm/Id near 6) and copies its gate to copy A and copy B, two units each. Every unit is a separate instance, so the gain of two is a ratio of identical devices. The nfet units that remove the bias are stacks of three W=16 L=20 devices (960 um2 each), because the kit's models end at L=20 um. The holder, the copies and the sinks are cascoded, and a copy cascode is twice the holder cascode, so every pfet unit sees the same drain voltage. The local cascode gates vcasp and vcasn put the matched pfets near 0.4 to 0.5 V of Vds and the nfet stacks near 0.3 V, which is only 40 mV above their saturation voltage at ss.

The input node sits at the Vgs of a booster nfet with the geometry and current density of the comparator's input diode (W=8 L=4 at 4 uA, fed from vbp like the comparator's), so that the two receivers of a copy A line see about the same voltage. The booster drives the gate of the conveyor, an nfet follower from the supply into the input node, which supplies whatever the holder, the input line and the sinks leave over. A second follower copies the booster output to the gate of the pull-down device of the loop output. The conveyor, the follower, the booster and the pull-down form a translinear loop, so the pull-down carries the conveyor current multiplied by a fixed ratio of about 5.5. A static 21 uA pfet source pulls the loop output up, and the loop settles where the conveyor carries that current divided by the ratio, about 3.7 uA. A series nfet on vbn limits the pull-down near 40 uA.

Two static sinks take current from the input node. The input sink, one nfet unit, has its gate on the common-mode node cm. A second static sink, a unit stacked to five lengths on vsn, returns the conveyor's quiescent current. The held current is then set by the two static sinks and the conveyor's quiescent current, and the small loop devices act only on the latter.

While the holders are off the input (clk_s and clk_sd both low), the pull-down and the pull-up are switched off and the loop output is parked on the reference gate ref, so the next sample starts with the loop output near the held gate. The holders are steered to ground as in pre_csh. Two off pfets tie the held gates to ref and cm to vsn, which only defines those nodes in the operating point.

## Common mode

cmfb sums the currents of two pfet copies (W=8 L=20) of the held gates and compares them with two copies of the reference gate. The difference is integrated on out through a transmission gate while en is high, so cmfb does not wind up while its host holds, and out is held on a MOS capacitor and on the gates it drives. While en is low the copies sense the reference instead of the held gates. Both switch halves are needed, because out must reach the gate voltage of a large sink near 1 V at 1.7 V.

In csha, out drives the common gate of the two input sinks, so the sinks draw more as out rises. The reference gate comes from a replica pair of one pfet unit, cascoded like the holder, and one nfet unit on vsn. vsn is the gate of an nfet unit at the bias current, made from a 1 uA leg of the bus. The common-mode loop therefore holds the holders at the current of the output sink units at every corner.

## Ports

| cell | ports, in order |
|---|---|
| pre_csh | inp inn oap oan obp obn clk_t clk_td clk_h clk_hd vbn vcn vbp vcp vdd vss |
| csha | ip in oap oan obp obn clk_s clk_sd clk_h clk_hd vbn vcn vbp vcp vdd vss |
| cmfb | a b ref out en vdd vss |
| dummy_rx | ip in en vbn vcn vbp vcp vdd vss |

A line counts current positive from the sender into the receiver. clk_hd is unused in both sample/hold cells and vbn, vcn are unused in dummy_rx, and they are kept for the common port order. cmfb keeps the ports and the contract of the first cut, so pre_csh can use it unchanged.

## Clocking

| event | pre_csh | csha |
|---|---|---|
| loop closed, gate tracks | clk_t high | clk_s high |
| input and holders on the input node | clk_t or clk_td high | clk_s or clk_sd high |
| sampling instant | fall of clk_t | fall of clk_s |
| cmfb enabled | clk_td high | clk_sd high |
| loop outputs parked | clk_h high | clk_s and clk_sd low, on ref |
| loop output driven | always | clk_s or clk_sd high |
| input on the internal dummy | clk_t and clk_td low | clk_s, clk_sd and clk_h low |

In the converter pre_csh takes (clk_t, clk_h) = (p2, p1), odd stages take (clk_s, clk_h) = (p1, p2) and even stages the reverse. A csha input is open while clk_h is high, when the comparator owns the lines.

dummy_rx joins the two lines on one node while en is high. The node is held at the receiver voltage by an nfet diode with the geometry of the comparator's input diode (W=4 L=4), fed with 2 uA from vbp like the comparator's, and the differential current passes from one line to the other through the two switches. The csha booster has the same density, so the three receivers of a line sit within a few tens of mV.

## Benches

Run a bench from the project root, for example `signoff sim CONFIG csha_gain --corner tt`, with a configuration that lists cmfb, dummy_rx, pre_csh, csha and ref_master. csha_gain and pre_csh_hd3 take their bias bus from ref_master. sample_loop, cm_loop and front_noise make the bus from unit diodes at 5 uA, because their operating point must not depend on the start-up of ref_master.

| bench | what it does | figures |
|---|---|---|
| sample_loop | breaks each sample loop at its open sampling switch with a 0 V source and combines a voltage and a current injection (Middlebrook's general result) | pre_csh_pm_deg, csha_pm_deg, phase_margin_deg, gain margins |
| cm_loop | the same break with a common-mode test signal, which every common-mode path crosses | pre_cm_pm_deg, csha_cm_pm_deg, phase_margin_deg |
| csha_gain | pre_csh sender, csha under test at the real phases, copy A through a reference pair into a csha, comparator dummies, 24 dc samples | gain_error_pct, gain_error_offset_na, gain_error_step_pct, supply currents, pre_copy_ab_offset_na, csha_input_node_v |
| front_noise | two .noise runs, pre_csh tracking and csha 1 sampling with the pre_csh holding | pre_noise_na, csha_noise_na, input_noise_na |
| pre_csh_hd3 | 937.5 kHz full-scale tone, 32 held samples, DFT | hd2_dbc, hd3_dbc |

In csha_gain each input value x is applied as x, x, then -8 uA times the sign of x, then x. gain_error_pct is the worst per-sample error of (output minus the fit offset) divided by twice the input, over the samples that follow a like sample. gain_error_step_pct is the same over the samples that follow an opposite full-scale sample. The input is the current measured into the csha during its sample phase, so the error of the pre_csh does not enter. The output is measured ahead of the reference pair, which subtracts FS with D set from the sign of the held sample, as stage 1 does, so the loading csha stays inside its input range. csha_input_node_v is the mean input node voltage late in the last sample phase.

## Results

The csha figures below are from the schematic of the cells as committed with this text, made with `signoff sim signoff/adc.toml BENCH --corner CORNER` for each bench and corner. csha_gain takes its bus from ref_master, the other benches from unit diodes. pre_csh is still the first cut in these runs.

| figure | tt | ss, 1.7 V, -10 C | ff, 1.9 V, 70 C | limit or target |
|---|---|---|---|---|
| csha gain_error_pct (%) | -1.08 | -5.38 | -0.88 | 0.6, target 0.05 |
| csha gain line fit against 2, gain_error_fit_pct (%) | -0.91 | -4.83 | -0.64 | |
| csha gain_error_step_pct (%) | +5.12 | -18.9 | +5.22 | 0.6, target 0.1 |
| csha supply, csha_supply_ua (uA) | 139 | 144 | 135 | about 77 at tt |
| csha input node, csha_input_node_v (V) | 0.629 | 0.637 | 0.589 | 0.65 to 1.0, within 50 mV of the comparator |
| sample loop phase margin, csha_pm_deg (deg) | 67 | 77 | 69 | at least 45 |
| sample loop unity gain, csha_ugf_hz (MHz) | 3.2 | 1.8 | 2.9 | |
| common-mode loop phase margin, csha_cm_pm_deg (deg) | 69 | 77 | 70 | at least 45 |
| csha_noise_na (nA rms) | 18.6 | 17.2 | 18.4 | |
| input_noise_na, with the first-cut pre_csh (nA rms) | 64.4 | 57.2 | 66.9 | 30, target 16 |

The pre_csh figures of the first cut, made on commit c4c34c2, were a sample loop phase margin of 79 to 82 degrees, a common-mode margin of 69 to 78 degrees, HD3 of -31.5 to -36.9 dBc and 106 to 117 uA of supply.

## Known limits

The csha misses its settling and power targets. The gate of each side carries five 294 um2 units, about 8.5 pF, and at the holder's gm the loop needs a current gain near 17 for the 29 ns time constant at the low-current end at ss. The translinear driver gives its gain as the ratio of the pull-down current to the conveyor current, and the conveyor needs about 3 uA to keep the input node loop well damped, so the gain of about 5.5 already costs 21 uA per side. The loop crosses unity at 1.8 to 3.2 MHz, a held value still carries several percent of an opposite full-scale step, and the cell draws 139 uA at tt. With 600 um2 units the loop could not reach 45 degrees at a useful crossover, so the units are 294 um2, the size of the plan's first estimate, at every stage.

At ss the gain is 3 to 5 % low at every input, small ones included, so a loss of loop gain or of copy headroom at 1.7 V remains and was not traced. The input node sits at 0.59 to 0.64 V, below the 0.65 V window, although the booster has the comparator's input diode density and feed; the comparator node was not simulated in the same run.

The common-mode loop slews the 10 pF of input sink gates with about 3 uA, so it needs several microseconds to settle from a poor start. The operating point starts it at vsn, and the converter's power-up from 0 V was not run with these cells. The line fit is about 1 % low at tt. A four-sample mismatch run at tt (`signoff sim records/records.toml csha_gain --corner tt --samples 4 -j 2`) was stopped after three samples, which gave residue offsets (gain_error_offset_na) of -1582, -593 and +450 nA and line fits of -0.66, -1.09 and -2.51 %. Three samples give no sigma, but the residue offset is clearly far above the 31 nA budget.

ngspice has no periodic noise analysis, so front_noise is an estimate from .noise at frozen clock states. Its 1 kHz lower limit leaves out drift below that frequency.
