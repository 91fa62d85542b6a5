front noise of pre_csh and csha 1
* ngspice has no periodic noise analysis, so the noise of these clocked circuits is an estimate
* from .noise at two frozen clock states. Each run takes the noise voltage across the pair of
* held gates, integrates it from 1 kHz to 1 GHz and refers it to the input through the gain from
* an input test current to those gates at 1 kHz. The gate noise is shaped by the sample loop, so
* this integral is the noise in the loop's noise bandwidth that a sample freezes on the gates.
* In run 2 the held gates of the pre_csh are tied to its reference by a controlled source, which
* sets their operating point and leaves their sampled noise to run 1.

* supply
Vdd vdd 0 {vdd}

* generate the bias bus from unit devices, five in parallel at 5 uA to stiffen the lines
Ibn vdd vbn 5u
Rbn vdd vbn 10meg
Xbn nbc vbn 0 0 sky130_fd_pr__nfet_01v8 w=1 l=2 m=5 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xbnc vbn vcn nbc 0 sky130_fd_pr__nfet_01v8 w=1 l=1 m=5 ad=0.29 as=0.29 pd=2.58 ps=2.58
Icn vdd vcn 5u
Rcn vdd vcn 10meg
Xcn vcn vcn 0 0 sky130_fd_pr__nfet_01v8 w=1 l=16 m=5 ad=0.29 as=0.29 pd=2.58 ps=2.58
Ibp vbp 0 5u
Rbp vbp 0 10meg
Xbp pbc vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 m=5 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xbpc vbp vcp pbc vdd sky130_fd_pr__pfet_01v8 w=2 l=1 m=5 ad=0.58 as=0.58 pd=4.58 ps=4.58
Icp vcp 0 5u
Rcp vcp 0 10meg
Xcp vcp vcp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=16 m=5 ad=0.58 as=0.58 pd=4.58 ps=4.58
* decouple the bus as a bias generator would
Cbn vbn 0 2p
Ccn vcn 0 2p
Cbp vbp vdd 2p
Ccp vcp vdd 2p

* hold every clock at a dc level through 100 ohm
Vhi hi 0 {vdd}
Rhi hi on 100
Vlo lo 0 0
Rlo lo off 100

* run 1: pre_csh tracking, sensor at the input
Rsp inp 0 10meg
Rsn inn 0 10meg
Csp inp 0 5p
Csn inn 0 5p
Itp 0 inp dc 0 ac 0.5
Itn inn 0 dc 0 ac 0.5
Xpre inp inn pap pan pbp pbn on on off off vbn vcn vbp vcp vdd 0 pre_csh
Cwpa pap 0 20f
Cwna pan 0 20f
Cwpb pbp 0 20f
Cwnb pbn 0 20f
Xpra pap pan on vbn vcn vbp vcp vdd 0 dummy_rx
Xprb pbp pbn on vbn vcn vbp vcp vdd 0 dummy_rx

* run 2: a second pre_csh holding zero, feeding csha 1 while it samples
Rqp sip 0 10meg
Rqn sin 0 10meg
Cqp sip 0 5p
Cqn sin 0 5p
Xhold sip sin hap han hbp hbn off off on on vbn vcn vbp vcp vdd 0 pre_csh
Ehgp xhold.gp 0 xhold.ref 0 1
Ehgn xhold.gn 0 xhold.ref 0 1
Cwha hap 0 20f
Cwhn han 0 20f
Cwhb hbp 0 20f
Cwhc hbn 0 20f
Xhdb hbp hbn on vbn vcn vbp vcp vdd 0 dummy_rx
Ictp 0 hap dc 0 ac 0.5
Ictn han 0 dc 0 ac 0.5
Xcsha hap han oap oan obp obn on on off off vbn vcn vbp vcp vdd 0 csha
Cwoa oap 0 20f
Cwob oan 0 20f
Cwoc obp 0 20f
Cwod obn 0 20f
Xcra oap oan on vbn vcn vbp vcp vdd 0 dummy_rx
Xcrb obp obn on vbn vcn vbp vcp vdd 0 dummy_rx

.control
set num_threads=1
op
echo "front_noise: operating point"

* gains from a 1 A differential test current to the held gates
ac lin 1 1k 1k
let hpre = abs(v(xpre.gp) - v(xpre.gn))
let hcsha = abs(v(xcsha.gp) - v(xcsha.gn))
alter @itp[acmag] = 0
alter @itn[acmag] = 0

* run 1, pre_csh tracking
noise v(xpre.gp, xpre.gn) itp dec 20 1k 1g
setplot noise2
let pre_noise_na = 1e9*sqrt(onoise_total^2)/ac1.hpre
setplot noise1
echo "front_noise: pre_csh run done"

* run 2, csha 1 sampling, pre_csh holding
noise v(xcsha.gp, xcsha.gn) ictp dec 20 1k 1g
setplot noise4
let csha_noise_na = 1e9*sqrt(onoise_total^2)/ac1.hcsha
echo "front_noise: csha run done"

* sum the two in power
let input_noise_na = sqrt(noise2.pre_noise_na^2 + csha_noise_na^2)
let pre_noise_na = noise2.pre_noise_na
print pre_noise_na csha_noise_na input_noise_na
.endc
.end
