# Sample/hold cells

The sample/hold group contains four cells: pre_csh, csha, cmfb and dummy_rx. pre_csh takes the sensor current and holds it for the first stage, and each csha samples the residue on its input lines and holds twice that current on two output copies. Both cells keep a holder on a regulated input node in both phases, so the holder gate tracks all the time and the copy gates are sampled from it. cmfb keeps the common mode of pre_csh at zero, csha senses its own common mode, and dummy_rx terminates a line pair that no receiver owns.

Each output copy is a cascoded pfet copy of the holder with a cascoded nfet sink that removes the bias, so a line carries signal only. pre_csh has one holder unit per copy (unity gain) and csha has two (gain of two). The copies of the p side drive the n lines and the copies of the n side drive the p lines, because a holder carries its bias minus its input.

## How pre_csh works

pre_csh keeps its holder on the input node in both phases. The holder gate tracks the sensor current all the time, and the gates of the two output copies are joined to it while clk_t is high and keep its voltage from the fall of clk_t. The input node therefore stays at one regulated voltage in track and in hold, and the sensor pins are never switched.

The input node is regulated by a booster nfet at gm/Id near 20 with a long-channel pfet load, which drives the gate of an nfet conveyor. The pins sit at 0.55 to 0.57 V at tt, 0.59 to 0.61 V at ss and 0.50 to 0.53 V at ff over the full-scale steps of pre_csh_settle. The conveyor carries about 6 uA. Most of it comes from a large static pfet, and the rest, about 1 uA, flows in a level-shifted pfet sense diode. The sense current is mirrored with a gain of one into an nfet diode and with a gain of four onto the loop output, which drives the holder gate. The loop output follows the holder gate down to 0.2 V at ss, so the output mirror runs in weak inversion under a wide cascode whose gate comes from a stacked replica, which holds the mirror drain near 0.09 V. When a large step cuts the sense diode off, an overflow pfet passes the excess of the static source to the loop output, so the loop slews quickly in both directions. In normal operation the overflow carries only its 0.1 uA rest current.

A triode nfet of about 2 kohm joins each pin to its regulated node and damps the resonance of the regulated node with the 5 pF sensor. Its gate comes from a stack of six narrow nfets at 1 uA standing on a diode that copies the regulated voltage. Its overdrive stays at 0.3 V or more, because at ss the stack saturates near the supply while the regulated node sits near 0.6 V.

cmfb compares the two holder gates with a reference gate and drives the common gate of the two input sinks, which also carry about 13 pF of MOS capacitance. cmfb senses with short copies that do not follow the square law of the long units, so a full-scale step moves the sensed common mode a little, and the slow correction keeps that from moving the held value within a sample. Its enable is tied high, because the holder gates are valid in both phases. The reference is the gate of half an output copy, loaded by half a sink and closed through an nfet follower. Half a copy keeps the finger width of the units, so it falls in the same model bin.

The operating points in the table below come from pre_csh_op at tt, a tracking pre_csh at zero input on the ref_master bus.

| part, per side | devices (W/L in um) | operating point at tt |
|---|---|---|
| holder, copy A, copy B | one pfet 15/8.5 each (128 um2, separate instances), pfet cascode 30/0.6 | 8.3 uA, gm/Id 5.6 |
| copy sinks | two nfets 15/14 in series (420 um2), nfet cascode 4/0.6 | 8.5 uA, gm/Id 5.4 |
| input sink | nfet 20/20 (400 um2), gate from cmfb | 14.3 uA, gm/Id 6 |
| booster | nfet 16/1, pfet load 6/8 | 2.5 uA |
| conveyor and static source | nfet 6/0.6, pfet 16/8 | 6.1 uA |
| sense diode and level shift | pfet 1/1, nfet 16/0.5 | 1 uA each |
| fold | nfet diode 4/1, mirror 16/1 under a 120/0.5 cascode, pfet pull-up 8/8 with cascode | 1 uA and 4 uA |
| holder gate capacitor, stand-in while holding | MIM 26 x 26 um, MIM 30 x 30 um | 1.35 pF, 1.8 pF |
| sink gate capacitor, shared | four nfets 20/20 as MOS capacitors | about 13 pF |
| copy sink gate vsink | four eighth-sink stacks, each two nfets 2/14 fed by a pfet 2/8 | 4 uA, 0.90 V |
| start-up detectors | pfet 0.9/2 on vbp against two nfets 2/14 (vsink) or one nfet 1.4/20 (cm) | 0.6 uA each, outputs at 0.14 and 0.18 V |

The loop switch between the loop output and the holder gate opens only while clk_t and clk_h are both high. That state never occurs in the converter, and the loop-gain benches use it to open the loop. While clk_t is low, a 1.8 pF stand-in capacitor joins the holder gate in place of the copy gates, so the loop has about the same crossover in both phases. The stand-in rejoins just after the sampling instant, and the loop absorbs the charge it brings during the hold.

## How the csha works

Each side of the csha has an input node that a booster nfet and a conveyor hold at the booster's Vgs. The booster has the density of the comparator's input device (1 uA in W=1 L=2), so the node sits at 0.687 V at tt, 0.725 V at ss and 0.641 V at ff, 7 mV below the comparator input at tt. The conveyor is fed by a 2 uA static source, and the rest of its current is sensed in a level-shifted pfet diode, folded with a gain of four and mirrored onto the loop output. The loop output drives the holder gate, and the holder, one pfet unit on a cascode, stays on the input node in both phases. Its gate tracks all the time, so the input node stays regulated in hold and the loop never starts a sample from a railed state.

The input line reaches the node only from the rise of clk_s to the fall of clk_sd, and in hold the holder returns to its bias current. The copy gates join the holder gate while clk_s is high and are sampled at its fall. In hold a pfet stand-in of about the same gate capacitance takes their place, so the loop sees one load in both phases. The loop is opened only between the fall of clk_s and the fall of clk_sd. sample_loop and cm_loop break it in that state.

A unit is two W=5 L=6 pfet fingers at about 3.4 uA each, 60 um2 in all. Copy A and copy B are two units each, crossed onto the lines as in pre_csh, so the gain of two is the ratio of identical units on one gate. Copy B serves only the comparator's auto-zero. Each copy has a sink of two units, and each sink finger is two W=5.35 L=14 nfets in series on a cascode. All sink gates come from one replica stack.

The conveyor is class A. When a sample raises the input current by more than the conveyor current, a catch diode at the input node takes the excess within about 0.2 V, and four times a copy of its current slews the holder gate up, up to about 15 uA. When the input current falls, the sense diode current rises without limit and the fold pulls the gate down. An overflow pfet passes the static excess to the loop output while the sense diode is cut off.

## Start-up

pre_csh makes its own bias gates from vbn and vcn, and without help four of them would reach their final values only several microseconds after the supply ramp. vbl and vcpl ride up with the supply through the pfet gates they drive, and vsink and the common gate cm start at ground under about 15 pF and 13 pF of gate capacitance. Until vsink and cm are up, the input sinks cannot take the holder current, the holder gates rest at the supply and the copies carry nothing.

A start-up kick takes care of this. Two detectors, each a pfet on vbp against a copy of the watched device (an eighth-sink stack on vsink, a W=1.4 L=20 nfet on cm), hold their outputs high while that gate carries less than about 60 % of its final current. vbp is set up by ref_master during the ramp, so the detectors work before any of the four gates moves. While either detector is high:

- a plain pfet of 10 to 25 uA pumps each low gate (vsink, cm) and stops when its own detector falls,
- an nfet diode pulls vbl down to about one nfet threshold, close to its final value, and
- vcpl is grounded, which turns every pfet cascode on.

The kick node starts at ground with the supply, so the kick is asserted from the first instant, and it ends about 0.25 us after both detectors have fallen. After that every start-up device is off and the detectors draw about 0.6 uA each. The vsink diode carries 4 uA (four stacks of the eighth-sink width), so that vsink recovers within about 1 us from the bump that the copy sinks couple into it when they leave triode. The kick rearms whenever vsink or cm falls below its threshold.

csha has the same two slow gates, vsink on about 20 pF of sink gates and cm on the two input sinks and about 13 pF of MOS capacitance, and the same kick. Its cm detector is a W=4.7 L=20 nfet, because csha holds cm near 0.74 V at tt against 0.87 V in pre_csh, and the pre_csh detector would never fall there. Its vsink diode also carries 4 uA in four stacks. In both cells the vbl diode returns to kickn, whose minimum-size latch devices limit its current during the ramp. Returned to an inverter with a W=2 nfet, it took 2.8 times the Newton iterations over the converter's first 3.5 us, as the note on the slow start of the csha sink gates describes. In the whole converter at tt the kick ends at 1.70 us in all six csha.

## Common mode

cmfb compares the two pre_csh holder gates with a reference gate and integrates the difference on the common gate of the two input sinks. It senses with short copies (1/16 of an output unit). Its enable is tied high in pre_csh, because the holder gates are valid in both phases.

csha has its own sense, because the short copies in cmfb bend away from the long units on every full-scale sample. Two W=1 L=6 copies of the holder gates, cascoded at the unit drain voltage, are compared with two copies of a reference gate, and the difference is integrated on the gates of the two input sinks (W=20 L=20). The reference is the gate at which one unit finger carries the current of one sink finger, made by a replica that a follower closes.

## Ports

| cell | ports, in order |
|---|---|
| pre_csh | inp inn oap oan obp obn clk_t clk_td clk_h clk_hd vbn vcn vbp vcp vdd vss |
| csha | ip in oap oan obp obn clk_s clk_sd clk_h clk_hd vbn vcn vbp vcp vdd vss |
| cmfb | a b ref out en vdd vss |
| dummy_rx | ip in en vbn vcn vbp vcp vdd vss |

A line counts current positive from the sender into the receiver. clk_td, clk_hd and vcp are unused in pre_csh, which takes clk_h only to open its loop in the loop-gain benches and makes its own bias from vbn and vcn. In pre_csh vbp feeds only the start-up detectors, and in csha its input dummy and its start-up detectors. clk_hd is unused in csha, which uses clk_h only to keep its input dummy off in hold, and vbn, vcn are unused in dummy_rx. They are kept for the common port order.

## Clocking

| event | pre_csh | csha |
|---|---|---|
| loop closed, gate tracks | always, unless clk_t and clk_h are both high | always, except clk_s low with clk_sd high |
| input on the input node | always | clk_s or clk_sd high |
| holders on the input node | always | always |
| sampling instant, copy gates only | fall of clk_t | fall of clk_s |
| common mode corrected | always (cmfb) | always (own sense) |
| input on the internal dummy | never (no dummy) | clk_s, clk_sd and clk_h low |

In the converter pre_csh takes (clk_t, clk_h) = (p2, p1), odd stages take (clk_s, clk_h) = (p1, p2) and even stages the reverse. A csha input is open while clk_h is high, when the comparator owns the lines. The loop-gain benches open each loop in the state that never occurs in the converter (pre_csh) or in the short gap between the fall of clk_s and the fall of clk_sd (csha).

dummy_rx joins the two lines on one node while en is high. The node is held near the receiver voltage by a diode of the same density as the input booster device, fed with about 3 uA, and the differential current passes from one line to the other through the two switches.

## Benches

Run a bench from the project root, for example `signoff sim CONFIG csha_gain --corner tt`, with a configuration that lists cmfb, dummy_rx, pre_csh, csha and ref_master. csha_gain, pre_csh_hd3, pre_csh_settle, pre_csh_start and pre_csh_op take their bias bus from ref_master. sample_loop, cm_loop and front_noise make the bus from unit diodes at 5 uA, because their operating point must not depend on the start-up of ref_master.

| bench | what it does | figures |
|---|---|---|
| sample_loop | breaks each sample loop at its open sampling switch (in pre_csh its loop switch, with clk_t and clk_h high) with a 0 V source and combines a voltage and a current injection (Middlebrook's general result) | pre_csh_pm_deg, csha_pm_deg, phase_margin_deg, gain margins |
| cm_loop | the same break with a common-mode test signal, which every common-mode path crosses | pre_cm_pm_deg, csha_cm_pm_deg, phase_margin_deg |
| csha_gain | pre_csh sender, csha under test at the real phases, loaded by a csha and comparator dummies, 24 dc samples. A reference pair steered by the sign of each held sample subtracts FS at the loading csha's input, as stage 1 does | gain_error_pct, gain_error_offset_na, gain_error_step_pct, supply currents, pre_copy_ab_offset_na, csha_input_node_v |
| front_noise | two .noise runs, pre_csh tracking and csha 1 sampling with the pre_csh holding | pre_noise_na, csha_noise_na, input_noise_na |
| pre_csh_hd3 | 937.5 kHz full-scale tone, 32 held samples, DFT | hd2_dbc, hd3_dbc |
| pre_csh_settle | pre_csh with the sensor model at the real phases, copies on dummy receivers, inputs of 0, +-FS and +-FS/2 that start 100 ns into p1 as in dc_codes, held copy A against the input | errors in % of 8 uA after like and opposite full-scale samples, worst_err_pct, zero_offset_na, copy_ab_na, line_common_na, pre_supply_ua, line and pin extremes, damper resistance and overdrive |
| pre_csh_start | pre_csh and ref_master from the 1 us supply ramp with every node at 0 V, clocks from the end of the ramp, the power_up input (centre of code 90), held copy A after each of 15 samples | per-sample error in LSB and line common mode, settle_sample (samples before every error stays within 0.5 LSB), kick_end_us, cm_overshoot_mv, vsink_overshoot_mv |
| pre_csh_op | operating point of a tracking pre_csh at zero input | holder, sink and conveyor currents, supply_ua, bias gate voltages, detector outputs and kick |

In csha_gain each input value x is applied as x, x, then -8 uA times the sign of x, then x. gain_error_pct is the worst per-sample error of (output minus the fit offset) divided by twice the input, over the samples that follow a like sample. gain_error_step_pct is the same over the samples that follow an opposite full-scale sample. The input is the current measured into the csha during its sample phase, so the error of the pre_csh does not enter.

## Results

The table below gives the rebuilt pre_csh in the converter. Each figure comes from `signoff sim signoff/adc.toml BENCH --corner CORNER` with the bench named in the first column, on the cells of commit bfffb55 (with the first-cut csha and reference pairs) and with 20 fF of line load.

| figure (bench) | tt | ss, 1.7 V, -10 C | ff, 1.9 V, 70 C | limit or target |
|---|---|---|---|---|
| pre_csh_pm_deg (sample_loop) | 57.3 | 52.3 | 55.7 | at least 45 |
| pre_csh_gm_db (sample_loop) | 8.3 | 7.2 | 7.9 | |
| sample loop crossover, MHz (sample_loop) | 4.8 | 5.3 | 4.6 | about 10 |
| loop gain at 1 kHz, dB (sample_loop) | 64.8 | 60.3 | 67.5 | |
| pre_cm_pm_deg (cm_loop) | 53.3 | 49.2 | 53.8 | at least 45 |
| pre_noise_na, nA rms (front_noise) | 28.5 | 27.6 | 30.8 | about 10 |
| input_noise_na with the first-cut csha, nA rms (front_noise) | 43.1 | 43.6 | 43.7 | at most 30 |
| hd3_dbc (pre_csh_hd3) | -47.9 | -51.1 | -45.7 | at most -55 |
| worst_err_pct, % of 8 uA (pre_csh_settle) | 0.09 | 0.21 | 0.11 | about 0.1 |
| error after a like full-scale sample, +FS and -FS, % (pre_csh_settle) | -0.09, +0.07 | -0.16, +0.17 | -0.06, +0.02 | about 0.1 |
| error after an opposite full-scale sample, three cases, % (pre_csh_settle) | -0.03, +0.06, -0.05 | -0.20, +0.20, -0.21 | +0.11, -0.05, +0.06 | about 0.1 |
| zero_offset_na (pre_csh_settle) | -1.7 | -4.4 | -5.2 | |
| line_common_na (pre_csh_settle) | -211 | -371 | -249 | |
| damper_pos_ohm (pre_csh_settle) | 1975 | 2305 | 1963 | about 2000 |
| damper_change_ohm over +-4 uA per side (pre_csh_settle) | -13 | +14 | -15 | under 100 |
| damper_vov, V (pre_csh_settle) | 0.44 | 0.30 | 0.55 | at least 0.3 |
| pre_supply_ua, from the transient (pre_csh_settle) | 108.7 | 108.5 | 106.9 | about 70 at tt |
| settle_sample (pre_csh_start) | 2 | 2 | 2 | |
| kick_end_us, from the start of the ramp (pre_csh_start) | 1.54 | 1.78 | 1.33 | |
| cm_overshoot_mv (pre_csh_start) | 69 | 11 | 167 | |
| vsink_overshoot_mv (pre_csh_start) | 95 | 38 | 183 | |
| settle_samples in the whole converter (power_up) | 8 | 9 | 8 | at most 10 |

The first-cut pre_csh gave 8, 7 and 9 samples in power_up (sign-off run of afd9dfc). The rebuild of commit 3689778, without the start-up kick, gave 19 at tt, 17 at ff and never settled at ss. The per-sample code errors of power_up on bfffb55 are listed below, and each is the code minus the ideal code 90.

| corner | errors of the first 12 samples after the ramp, LSB |
|---|---|
| tt | -1 -52 34 -7 -1 1 -1 -2 -1 -1 0 0 |
| ss, 1.7 V, -10 C | -38 -16 -53 37 -15 0 1 0 -2 -1 0 -1 |
| ff, 1.9 V, 70 C | -14 -52 -14 -28 -4 6 -2 6 -1 0 0 0 |

At ss the last error above 1 LSB is a single -2 at the ninth sample (5.5 us), while pre_csh_start at ss holds copy A within 0.04 LSB from its fifth sample on and moves its line common mode by less than 0.15 uA after the sixth. A power_up run at ss on the same tree with the first-cut pre_csh of 809ad5d gave 26 -8 -49 37 -5 -5 -3 1 -1 0 -1 -1 (7 samples), so the later stages leave errors of 1 LSB until about the 14th sample there with either pre_csh.

Three more whole-converter runs were made at tt on the cells of bfffb55, with the first-cut csha and reference pairs. dc_codes (`signoff sim signoff/adc.toml dc_codes --corner tt`) gave max_code_error_lsb = 2 against the limit of 1, as the first cut did in the sign-off run of afd9dfc, and 1.94 mW. The error is +1 on every negative input beyond about -4 uA and -1 on every positive one beyond about +4 uA, and +2 on the first judged sample (-7.69 uA at 6.5 us). That is a gain pattern, which the held error of pre_csh (0.09 % at tt) does not account for; the 10 Mohm beside the master source causes it, as the note "dc_codes: the 10 Mohm beside the master source reads as a gain error" describes. The input common-mode record (`signoff sim records/records.toml input_cm --corner tt --at input_cm=2u,-2u`, run one value at a time) gave max_code_error_lsb = 1 at +2 uA and 1 at -2 uA, against 7 and 13 LSB for the first cut. The first cut took the input common mode in actuator sinks on its input nodes, and the rebuilt cell takes it in its input sinks, whose common gate cmfb moves.

With four mismatch samples at tt, `signoff sim records/records.toml csha_gain --corner tt --samples 4 -j 1` on the rebuilt pre_csh of f3ee46f (before the start-up kick, same core) gave a copy A minus copy B offset (pre_copy_ab_offset_na) of -19.6, +33.2, -33.1 and -38.8 nA, which the front_copy_offset row of that configuration reads as -113 nA at 3 sigma about the mean, against 148 nA in the plan. Four samples give only a rough spread.

The next table gives the rebuilt csha, schematic, with the first-cut pre_csh as its sender. Each figure is from `signoff sim signoff/adc.toml BENCH --corner CORNER` of the bench named in the first column on the cells of commit 1287636. csha_gain takes its bias bus from ref_master, and sample_loop, cm_loop and front_noise make it from unit diodes.

| figure (bench) | tt | ss, 1.7 V, -10 C | ff, 1.9 V, 70 C | limit or target |
|---|---|---|---|---|
| gain_error_pct, % (csha_gain) | -0.138 | -0.135 | -0.088 | within 0.6, target 0.05 |
| gain_error_step_pct, % (csha_gain) | +0.145 | +0.139 | +0.046 | within 0.6, target 0.1 |
| gain_error_fit_pct, % (csha_gain) | +0.048 | +0.047 | +0.010 | |
| gain_error_offset_na, nA (csha_gain) | +2.3 | +2.5 | -1.3 | |
| copy B, gain_error_b_pct and gain_error_step_b_pct, % (csha_gain) | -0.142, +0.154 | -0.148, +0.180 | -0.092, +0.045 | as copy A |
| csha_supply_ua, uA (csha_gain) | 88.8 | 88.8 | 86.9 | 77 |
| csha_input_node_v, V (csha_gain) | 0.687 | 0.725 | 0.641 | 0.65 to 1.0, comparator within 50 mV |
| csha_pm_deg, degrees (sample_loop) | 59.8 | 53.7 | 59.7 | at least 45 |
| csha_gm_db, dB (sample_loop) | 9.6 | 8.0 | 9.8 | |
| sample loop crossover, MHz (sample_loop) | 7.8 | 8.8 | 7.2 | |
| sample loop gain at 1 kHz, dB (sample_loop) | 63.0 | 61.9 | 64.2 | |
| csha_cm_pm_deg, degrees (cm_loop) | 57.9 | 48.7 | 58.9 | at least 45 |
| csha_noise_na, nA rms (front_noise) | 20.2 | 21.1 | 19.6 | |
| input_noise_na, nA rms (front_noise) | 94.2 | 79.9 | 99.8 | at most 30 |

The first-cut csha gave csha_noise_na of 33.1 nA at tt in the same front_noise run, so the input noise is now almost all the first-cut pre_csh. In the like samples the error at full scale is within 0.09 %, and the worst figures come from the 1 uA inputs, where 0.14 % is 2.7 nA. The sample loop crossover also changes with the held current. A dc version of sample_loop with the sender driven to 4 uA per side gave 9.9 MHz and 55 degrees at the high-current end and 4.5 to 5.8 MHz at the low-current end, at tt, and 44 degrees at the high-current end at ss.

The README gives the figures of the cell in the converter, with the rebuilt pre_csh as its sender, from the latest whole sign-off run at every corner.

The next table is the first cut of both cells, with `signoff sim` of each bench on the cells of commit c4c34c2, before the ref_master start-up was reworked and with 15 fF of wire load on every bench line. 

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

The rebuilt pre_csh meets both loop margins, starts within the power-up row and holds its error near 0.1 % at tt and ff, but it misses several targets. At ss the held gate falls to 0.2 V at the negative extreme of the swing, where the fold cascode runs out of headroom, and the error reaches 0.20 %. The sample loop crosses over near 5 MHz, not 10 MHz, because poles between 15 and 25 MHz in the regulated input and the sense branch leave too little phase above that. HD3 therefore reaches only -46 to -51 dBc. The same crossover and the 2 kohm damper leave 28 to 31 nA of track noise, most of it booster voltage noise that the 5 pF sensor turns into input current. The cell draws about 108 uA against the 70 uA budget. The lines carry a common mode of -211 to -371 nA, which a receiver must absorb. After the supply ramp the common gate and vsink overshoot by up to 167 and 183 mV at ff.

The rebuilt csha meets its rows and loop margins at the three corners but not the design targets. The gain error is 0.08 to 0.14 % against 0.05 %, and the loop gain of 62 to 64 dB alone accounts for about 0.07 %. The cell draws about 94 to 96 uA against 77 uA, of which about 4 uA is the start-up kick. A unit is 60 um2, a fifth of the 300 um2 that the front-end rules set for stage 1, which keeps five units on one gate near an 8 MHz crossover. The residue offset with mismatch is therefore far above the 31 nA budget: eight mismatch samples at tt on a later variant of the cell (commit 850efbd, not adopted) spread it over -1521 to -47 nA, 533 nA at 1 sigma, and the gain over 0.32 % at 1 sigma. The conveyor is class A with a catch diode at the input node, not class AB, because a pfet conveyor would need its gate below ground, so a full-scale step still moves the input node by up to 0.2 V for about 30 ns. Every stage uses the same cell, with no area scaling in stages 2 to 6. The copy gates hold on their own gate capacitance, about 2 pF per side (four units, 240 um2 of pfet gate), and not on MIM capacitors as the plan has it, because a MIM capacitor on the copy gates would join the holder gate while it samples and lower the loop crossover.

ngspice has no periodic noise analysis, so front_noise is an estimate from .noise at frozen clock states. Its 1 kHz lower limit leaves out drift below that frequency.
