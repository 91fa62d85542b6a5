# Sample/hold cells

The sample/hold group contains four cells: pre_csh, csha, cmfb and dummy_rx. pre_csh takes the sensor current and holds it for the first stage, and each csha samples the residue on its input lines and holds twice that current on two output copies. cmfb keeps the common mode of pre_csh at zero, csha senses its own common mode, and dummy_rx terminates a line pair that no receiver owns. pre_csh is still the first cut, and csha has been rebuilt around a holder that tracks in both phases.

## How the pre_csh sample loop works

pre_csh uses a regulated current copier on each side of the pair. The input line enters a node that a booster and a conveyor hold at the Vgs of a unit nfet (about 0.69 V at tt, 0.73 V at ss and 0.61 to 0.65 V at ff). The conveyor current is sensed in a level-shifted pfet diode, folded down to an nfet mirror and mirrored onto the loop output, which drives the gate of a pfet holder through the sampling switch. The loop moves the held gate until the holder carries the input current plus its bias, so the input node does not move and the conveyor current stays constant. The held gate is stored on its own MIM capacitor and on the gates of the output copies.

Each output copy is a cascoded pfet copy of the holder with a cascoded nfet sink that removes the bias, so a line carries signal only. pre_csh has one holder unit per copy (unity gain). The copies of the p side drive the n lines and the copies of the n side drive the p lines, because a holder carries its bias minus its input.

While holding, the holders are steered to ground through a series pair of switches, and the loop outputs are parked on small pfet diodes. The input node then keeps its whole bias in the conveyor and stays regulated, so the next sample starts from a settled node. The input and the holders reconnect together at the rise of the sample clock.

## How the csha works

Each side of the csha has an input node that a booster nfet and a conveyor hold at the booster's Vgs. The booster has the density of the comparator's input device (1 uA in W=1 L=2), so the node sits at 0.687 V at tt, 0.725 V at ss and 0.641 V at ff, 7 mV below the comparator input at tt. The conveyor is fed by a 2 uA static source, and the rest of its current is sensed in a level-shifted pfet diode, folded with a gain of four and mirrored onto the loop output. The loop output drives the holder gate, and the holder, one pfet unit on a cascode, stays on the input node in both phases. Its gate tracks all the time, so the input node stays regulated in hold and the loop never starts a sample from a railed state.

The input line reaches the node only from the rise of clk_s to the fall of clk_sd, and in hold the holder returns to its bias current. The copy gates join the holder gate while clk_s is high and are sampled at its fall. In hold a pfet stand-in of about the same gate capacitance takes their place, so the loop sees one load in both phases. The loop is opened only between the fall of clk_s and the fall of clk_sd. sample_loop and cm_loop break it in that state.

A unit is two W=5 L=6 pfet fingers at about 3.4 uA each, 60 um2 in all. Copy A and copy B are two units each, crossed onto the lines as in pre_csh, so the gain of two is the ratio of identical units on one gate. Copy B serves only the comparator's auto-zero. Each copy has a sink of two units, and each sink finger is two W=7 L=14 nfets in series on a cascode. All sink gates come from one replica stack at 3 uA.

The conveyor is class A. When a sample raises the input current by more than the conveyor current, a catch diode at the input node takes the excess within about 0.2 V, and four times a copy of its current slews the holder gate up, up to about 15 uA. When the input current falls, the sense diode current rises without limit and the fold pulls the gate down. An overflow pfet passes the static excess to the loop output while the sense diode is cut off.

## Common mode

cmfb sums the currents of two small copies (1/16 of an output unit) of the held gates and compares them with two copies of a reference gate. The reference is the gate of a replica output unit in each host, a pfet copy loaded by an nfet sink of the output geometry, so the held common mode matches the output sinks at every corner. The difference is integrated on a MOS capacitor and drives two actuator sinks on the input nodes, each limited to about 8 uA. While the enable is low, cmfb senses the reference instead of the held gates and disconnects its capacitor, which keeps it from winding up during hold. This is how pre_csh uses it.

csha has its own sense, because the holder gates are valid in both phases and the short copies in cmfb bend away from the long units on every full-scale sample. Two W=1 L=6 copies of the holder gates, cascoded at the unit drain voltage, are compared with two copies of a reference gate, and the difference is integrated on a MOS capacitor of about 3 pF in both phases. The gates of the two input sinks (W=20 L=20) follow that capacitor only while clk_s is low and hold their voltage through the sample. A correction that moved during a sample would leave a differential error, because the two holders follow it at different speeds. The held common mode then averages to the reference over the whole period, so a line common mode that arrives with the input is absorbed as well. The reference is the gate at which one unit finger carries the current of one sink finger, made by a replica that a follower closes.

## Ports

| cell | ports, in order |
|---|---|
| pre_csh | inp inn oap oan obp obn clk_t clk_td clk_h clk_hd vbn vcn vbp vcp vdd vss |
| csha | ip in oap oan obp obn clk_s clk_sd clk_h clk_hd vbn vcn vbp vcp vdd vss |
| cmfb | a b ref out en vdd vss |
| dummy_rx | ip in en vbn vcn vbp vcp vdd vss |

A line counts current positive from the sender into the receiver. clk_hd is unused in both sample/hold cells, csha uses clk_h only to keep its input dummy off in hold, and vbn, vcn are unused in dummy_rx. They are kept for the common port order.

## Clocking

| event | pre_csh | csha |
|---|---|---|
| loop closed, gate tracks | clk_t high | always, except clk_s low with clk_sd high |
| input on the input node | clk_t or clk_td high | clk_s or clk_sd high |
| holders on the input node | clk_t or clk_td high | always |
| sampling instant | fall of clk_t | fall of clk_s, copy gates only |
| common mode corrected | clk_td high (cmfb) | sensed always, sink gates move while clk_s is low |
| loop outputs parked | clk_h high | never |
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

The table gives the rebuilt csha, schematic, with the first-cut pre_csh as its sender. Each figure is from `signoff sim signoff/adc.toml BENCH --corner CORNER` of the bench named in the first column on the cells of commit 850efbd. csha_gain takes its bias bus from ref_master, and sample_loop, cm_loop and front_noise make it from unit diodes.

| figure (bench) | tt | ss, 1.7 V, -10 C | ff, 1.9 V, 70 C | limit or target |
|---|---|---|---|---|
| gain_error_pct, % (csha_gain) | -0.075 | -0.116 | -0.065 | within 0.6, target 0.05 |
| gain_error_step_pct, % (csha_gain) | -0.054 | -0.094 | -0.047 | within 0.6, target 0.1 |
| gain_error_fit_pct, % (csha_gain) | -0.067 | -0.101 | -0.044 | |
| gain_error_offset_na, nA (csha_gain) | -0.4 | +0.4 | -0.3 | |
| gain_error_b_pct, % (csha_gain) | -0.078 | -0.290 | -0.067 | as copy A |
| gain_error_step_b_pct, % (csha_gain) | -0.218 | -0.217 | -0.047 | as copy A |
| csha_supply_ua, uA (csha_gain) | 88.6 | 87.8 | 89.7 | 77 |
| csha_input_node_v, V (csha_gain) | 0.687 | 0.725 | 0.641 | 0.65 to 1.0, comparator within 50 mV |
| csha_pm_deg, degrees (sample_loop) | 59.7 | 53.7 | 59.5 | at least 45 |
| csha_gm_db, dB (sample_loop) | 9.5 | 8.0 | 9.8 | |
| sample loop crossover, MHz (sample_loop) | 7.9 | 8.8 | 7.3 | |
| sample loop gain at 1 kHz, dB (sample_loop) | 63.0 | 61.9 | 64.3 | |
| csha_cm_pm_deg, degrees (cm_loop) | 59.2 | 49.3 | 59.2 | at least 45 |
| csha_noise_na, nA rms (front_noise) | 87.7 | 121.0 | 58.0 | |
| input_noise_na, nA rms (front_noise) | 127.1 | 143.4 | 113.8 | at most 30 |

The csha_noise_na of this commit is not the noise of the cell. front_noise freezes csha 1 in its sample state, where the switch to the sink gates is open, and .noise then finds a floating node behind an off switch. With that switch held on, the same run gave 20.2 nA at tt, the value of commit 1287636. In operation the sink gates hold a sampled voltage through the sample, which moves both sides together.

Commit 1287636, with the sink gates on the common-mode integrator in both phases and a 1 uA sink gate replica, gave the figures below on the same benches. Its copy B matched copy A within 0.02 %, but the common mode moved during each sample and raised the gain error.

| figure (bench), commit 1287636 | tt | ss, 1.7 V, -10 C | ff, 1.9 V, 70 C |
|---|---|---|---|
| gain_error_pct, % (csha_gain) | -0.138 | -0.135 | -0.088 |
| gain_error_step_pct, % (csha_gain) | +0.145 | +0.139 | +0.046 |
| gain_error_b_pct and gain_error_step_b_pct, % (csha_gain) | -0.142, +0.154 | -0.148, +0.180 | -0.092, +0.045 |
| csha_supply_ua, uA (csha_gain) | 88.8 | 88.8 | 86.9 |
| csha_pm_deg and csha_cm_pm_deg, degrees (sample_loop, cm_loop) | 59.8, 57.9 | 53.7, 48.7 | 59.7, 58.9 |
| csha_noise_na, nA rms (front_noise) | 20.2 | 21.1 | 19.6 |

With eight mismatch samples at tt, `signoff sim records/records.toml csha_gain --corner tt --samples 8 -j 2` on the cells of commit 850efbd gave the following, with the first-cut pre_csh as sender and mismatched as well.

| figure (csha_gain, 8 samples, tt) | range | sigma | budget |
|---|---|---|---|
| gain_error_offset_na, residue offset | -1521 to -47 nA | 533 nA | 31 nA |
| gain_error_fit_pct, gain | -0.57 to +0.38 % | 0.32 % | 0.1 % |
| gain_error_pct | -9.3 to +4.4 % | 4.2 % | within 0.6 % |
| gain_error_step_pct | -5.8 to +1.3 % | 3.2 % | within 0.6 % |
| csha_supply_ua | 81 to 94 uA | 4.2 uA | |

Every sample moved the offset the same way, and the worst gain errors come from the 1 uA inputs, where a microampere of offset dominates. The offset comes from the currents that the small loop devices set on each input node (the 2 uA static source, the sense diode and fold balance, and the catch diode), which the held current takes up on one side only, and from units of 60 um2. The step errors of several percent suggest that a mismatched sender and loop move the low end of the held current close to cut-off. Eight samples give only a rough spread.

The first-cut csha gave csha_noise_na of 33.1 nA at tt in the same front_noise run, so the input noise is almost all the first-cut pre_csh. The sample loop crossover changes with the held current. A dc version of sample_loop with the sender driven to 4 uA per side gave 9.9 MHz and 55 degrees at the high-current end and 4.5 to 5.8 MHz at the low-current end at tt, and 44 degrees at the high-current end at ss, on the cells of commit 1287636.

The next table is the first cut of both cells, with `signoff sim` of each bench on the cells of commit c4c34c2, before the ref_master start-up was reworked and with 15 fF of wire load on every bench line. The README gives the figures of the latest whole sign-off run.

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

With five mismatch samples at tt (bench-made bias bus, first-cut cells) the csha residue offset (gain_error_offset_na) spread over -1.99 to +2.15 uA, the gain line fit over -1.37 to +0.75%, and the pre_csh copy A minus copy B offset over -211 to +8 nA.

## Known limits

The rebuilt csha meets its rows and loop margins at the three corners, and the error after an opposite full-scale sample meets the 0.1 % target. The gain error is 0.065 to 0.116 % against the 0.05 % target, most of it a low line fit, and the loop gain of 62 to 64 dB alone accounts for about 0.07 %. Copy B reads up to 0.17 % below copy A in this bench, at ss and after opposite steps. Its lines end on a dummy receiver, whose node the line common mode of each sample pulls down. In the converter copy B drives a comparator input instead, which this bench does not model. The cell draws 88 to 90 uA against 77 uA. The units carry about 6.9 uA at tt, because the first-cut pre_csh sends a line common mode near +0.9 uA, and the held current falls to about 1.9 uA at the low end of the swing. Sink settings that left the units near 5 uA cut the holder off at full scale, with gain errors of 1.6 to 2.3 % at tt.

A unit is 60 um2, a quarter of the plan's stage 1 unit, which keeps five units on one gate near an 8 MHz crossover. The residue offset with mismatch is far above the 31 nA budget (533 nA at 1 sigma over eight samples). The conveyor is class A with a catch diode at the input node, so a full-scale step still moves the input node by up to 0.2 V for about 50 ns.

The cell starts slowly. From a 1 us supply ramp in the csha_gain deck at tt, the bias bus was up at 2.3 us, the sink gates at about 9 us and the common mode of the csha under test at about 10 us, and the loading csha settled about 2 us later. The power-up row of the converter has not been run with this cell.

The first-cut pre_csh misses several targets. Its noise is about three times the 30 nA row, mostly from the small fold and level-shift devices and from the booster voltage noise, which the 5 pF sensor turns into input current above 1 MHz. Its tracking is too slow for the 937.5 kHz tone, and the lag depends on the holder gm, which limits HD3. It draws well over its power budget, mainly in the loop and the replica unit.

## Rebuild attempts

A pre_csh rebuilt to the front-end rules (commit 3689778) met its loop margins, held copy A within 0.09 to 0.20 % and raised HD3 to -46 to -51 dBc, but it left the power-up row at 17 to 19 samples and more, so the first cut stays in the converter. An earlier csha rebuild on 294 um2 units (commit 5d4a313) settled too slowly and missed its gain by 1 to 5 %. The notes in doc/failures on the pre_csh rebuild start-up and on the csha rebuild on matched units give their figures and causes.

ngspice has no periodic noise analysis, so front_noise is an estimate from .noise at frozen clock states. Its 1 kHz lower limit leaves out drift below that frequency.
