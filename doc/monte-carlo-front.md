# Front-end Monte Carlo

The front end (pre_csh feeding CSHA 1 through its lines, at the real phases) was run over 40 mismatch seeds at tt with `make mc-front` on the tree of commit 9c4ef80, before the ref_master start-up was reworked, which runs the csha_gain bench of `records/records.toml` with `--samples 40`. The bench takes its bias bus from ref_master and loads CSHA 1 with a CSHA and the comparator's dummies. Every figure below is from the schematic.

| figure | 40 seeds at tt | plan's budget |
|---|---|---|
| stage 1 residue offset at stage 2's input, 1 sigma | 1337 nA | 25 nA |
| CSHA 1 gain error from the line fit, 1 sigma | 0.73 % | 0.15 % |
| pre_csh copy A minus copy B, 3 sigma | 828 nA | absorbed by the twin-copy auto-zero |

The residue offset is about 50 times its budget and the gain spread about 5 times. Every bias current that enters the regulated input node (the input bias sink, the common-mode actuator and the current that the conveyor fold sets) adds to one side's held current, and those devices are small, so their mismatch reaches the held current directly. The DNL and INL rows, which the model will judge with this spread, cannot be met until these devices are made large and matched or moved out of the held path. The copy A-B offset is cancelled by the twin-copy auto-zero as long as the comparator's input range takes it.

The CSHA step from +FS to -FS at ss is covered by the csha_gain bench, which repeats each input after an opposite full-scale sample. In the `signoff run` of commit c755002 it reads -1.90 % at ss, -0.94 % at tt and -0.84 % at ff (the project row csha_gain_after_step, listed in `signoff/pending`).
