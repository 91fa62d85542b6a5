# Sample/hold cells

The sample/hold group contains four cells: pre_csh, csha, cmfb and dummy_rx. pre_csh takes the sensor current and holds it for the first stage, and each csha samples the residue on its input lines and holds twice that current on two output copies. cmfb keeps the common mode of both at zero, and dummy_rx terminates a line pair that no receiver owns.

## How the sample loop works

Both sample/hold cells use the same regulated current copier on each side of the pair. The input line enters a node that a booster and a conveyor hold at the Vgs of a unit nfet (about 0.69 V at tt, 0.73 V at ss and 0.61 to 0.65 V at ff). The conveyor current is sensed in a level-shifted pfet diode, folded down to an nfet mirror and mirrored onto the loop output, which drives the gate of a pfet holder through the sampling switch. The loop moves the held gate until the holder carries the input current plus its bias, so the input node does not move and the conveyor current stays constant. The held gate is stored on its own MIM capacitor and on the gates of the output copies.

Each output copy is a cascoded pfet copy of the holder with a cascoded nfet sink that removes the bias, so a line carries signal only. pre_csh has one holder unit per copy (unity gain) and csha has two (gain of two). The copies of the p side drive the n lines and the copies of the n side drive the p lines, because a holder carries its bias minus its input.

While holding, the holders are steered to ground through a series pair of switches, and the loop outputs are parked on small pfet diodes. The input node then keeps its whole bias in the conveyor and stays regulated, so the next sample starts from a settled node. The input and the holders reconnect together at the rise of the sample clock.

## Common mode

cmfb sums the currents of two small copies (1/16 of an output unit) of the held gates and compares them with two copies of a reference gate. The reference is the gate of a replica output unit in each host, a pfet copy loaded by an nfet sink of the output geometry, so the held common mode matches the output sinks at every corner. The difference is integrated on a MOS capacitor and drives two actuator sinks on the input nodes, each limited to about 8 uA. While the enable is low, cmfb senses the reference instead of the held gates and disconnects its capacitor, which keeps it from winding up during hold.

## Ports

| cell | ports, in order |
|---|---|
| pre_csh | inp inn oap oan obp obn clk_t clk_td clk_h clk_hd vbn vcn vbp vcp vdd vss |
| csha | ip in oap oan obp obn clk_s clk_sd clk_h clk_hd vbn vcn vbp vcp vdd vss |
| cmfb | a b ref out en vdd vss |
| dummy_rx | ip in en vbn vcn vbp vcp vdd vss |

A line counts current positive from the sender into the receiver. clk_hd is unused in both sample/hold cells and vbn, vcn are unused in dummy_rx, and they are kept for the common port order.

## Clocking

| event | pre_csh | csha |
|---|---|---|
| loop closed, gate tracks | clk_t high | clk_s high |
| input and holders on the input node | clk_t or clk_td high | clk_s or clk_sd high |
| sampling instant | fall of clk_t | fall of clk_s |
| cmfb enabled | clk_td high | clk_sd high |
| loop outputs parked | clk_h high | clk_h high |
| input on the internal dummy | clk_t and clk_td low | clk_s, clk_sd and clk_h low |

In the converter pre_csh takes (clk_t, clk_h) = (p2, p1), odd stages take (clk_s, clk_h) = (p1, p2) and even stages the reverse. A csha input is open while clk_h is high, when the comparator owns the lines.

dummy_rx joins the two lines on one node while en is high. The node is held near the receiver voltage by a diode of the same density as the input booster device, fed with about 3 uA, and the differential current passes from one line to the other through the two switches.

## Benches

Run a bench from the project root, for example `signoff sim CONFIG csha_gain --corner tt`, with a configuration that lists cmfb, dummy_rx, pre_csh, csha and ref_master. csha_gain and pre_csh_hd3 take their bias bus from ref_master. sample_loop, cm_loop and front_noise make the bus from unit diodes at 5 uA, because their operating point must not depend on the start-up of ref_master.

| bench | what it does | figures |
|---|---|---|
| sample_loop | breaks each sample loop at its open sampling switch with a 0 V source and combines a voltage and a current injection (Middlebrook's general result) | pre_csh_pm_deg, csha_pm_deg, phase_margin_deg, gain margins |
| cm_loop | the same break with a common-mode test signal, which every common-mode path crosses | pre_cm_pm_deg, csha_cm_pm_deg, phase_margin_deg |
| csha_gain | pre_csh sender, csha under test at the real phases, loaded by a csha and comparator dummies, 24 dc samples. A reference pair steered by the sign of each held sample subtracts FS at the loading csha's input, as stage 1 does | gain_error_pct, gain_error_offset_na, gain_error_step_pct, supply currents, pre_copy_ab_offset_na, csha_input_node_v |
| front_noise | two .noise runs, pre_csh tracking and csha 1 sampling with the pre_csh holding | pre_noise_na, csha_noise_na, input_noise_na |
| pre_csh_hd3 | 937.5 kHz full-scale tone, 32 held samples, DFT | hd2_dbc, hd3_dbc |

In csha_gain each input value x is applied as x, x, then -8 uA times the sign of x, then x. gain_error_pct is the worst per-sample error of (output minus the fit offset) divided by twice the input, over the samples that follow a like sample. gain_error_step_pct is the same over the samples that follow an opposite full-scale sample. The input is the current measured into the csha during its sample phase, so the error of the pre_csh does not enter.

## Results

Schematic, bias bus as stated above, csha_gain and pre_csh_hd3 on ref_master. The figures were made with `signoff sim` of each bench at each corner on the cells as committed in c4c34c2, before the ref_master start-up was reworked. The README gives the figures of the latest whole sign-off run.

| figure | tt | ss, 1.7 V, -10 C | ff, 1.9 V, 70 C | limit or target |
|---|---|---|---|---|
| sample loop phase margin, pre_csh / csha (deg) | 81 / 71 | 79 / 62 | 82 / 73 | at least 45 |
| sample loop gain margin, pre_csh / csha (dB) | 10.4 / 13.6 | 11.8 / 8.8 | 10.5 / 14.7 | |
| common-mode loop phase margin, pre_csh / csha (deg) | 69 / 65 | 72 / 56 | 78 / 66 | at least 45 |
| csha gain line fit against 2 (%) | -0.33 | -0.18 | -0.27 | |
| csha gain_error_pct (%) | -0.55 | +0.80 | -0.40 | 0.6, target 0.15 |
| csha gain_error_step_pct (%) | -0.92 | -1.94 | -0.85 | settling within 0.05% of full scale |
| input_noise_na (nA rms) | 97.8 | 84.5 | 102.8 | at most 30 |
| pre_csh hd3_dbc (dBc) | -35.1 | -36.9 | -31.5 | -55 budget |
| supply, pre_csh / csha (uA) | 112 / 127 | 117 / 135 | 106 / 118 | 72 / 76 budget at tt |

With five mismatch samples at tt (bench-made bias bus, same cells) the csha residue offset (gain_error_offset_na) spread over -1.99 to +2.15 uA, the gain line fit over -1.37 to +0.75%, and the pre_csh copy A minus copy B offset over -211 to +8 nA.

## Known limits

The cells are a first cut and miss several targets. The gain error row fails at ss, where samples scatter by about 60 nA with the ref_master bus although the line fit is within 0.2%. With the bench-made bus the same bench gave 0.31, 0.28 and 0.44% at tt, ss and ff, so the settling depends on how the bus recovers from the switching kicks of the cells. The noise estimate is about three times the 30 nA row. Most of it comes from the small fold and level-shift devices and from the booster voltage noise, which the 5 pF sensor turns into input current above 1 MHz. The residue offset with mismatch is far above the 25 nA budget, because every bias current on the input node (sink, actuator, clamp and the conveyor current set by the fold balance) enters the held current on one side only. pre_csh tracking is too slow for the 937.5 kHz tone, and the lag depends on the holder gm, which limits HD3. Both cells draw well over their power budget, mainly in the loop (conveyor, level shift, fold and loop output bias) and the replica unit. A held value still carries 20 to 60 nA of the previous sample after an opposite full-scale step.

## Rebuild attempts

Both cells were rebuilt once to the front-end rules of matched units at gm/Id 5 or below, and neither rebuild is in the converter yet. The rebuilt pre_csh (commit 3689778) met its loop margins, held copy A within 0.09 to 0.20 % and raised HD3 to -46 to -51 dBc, but it left the power-up row at 17 to 19 samples and more. The rebuilt csha (commit 5d4a313) settled too slowly and missed its gain by 1 to 5 %. `doc/failures/pre_csh-rebuild-start-up.md` and `doc/failures/csha-rebuild-matched-units.md` give their figures and causes.

Every bench line now carries 20 fF of wire load, the value in adc7. The figures in the results table above were made with 15 fF.

ngspice has no periodic noise analysis, so front_noise is an estimate from .noise at frozen clock states. Its 1 kHz lower limit leaves out drift below that frequency.
