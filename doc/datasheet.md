# ADC7 datasheet (preliminary)

ADC7 is a 7-bit, 2 MS/s fully differential current-mode pipelined analog-to-digital converter for sensor currents of ±8 µA full scale, on SKY130 1.8 V devices. It takes the sensor current directly on a regulated low-impedance input, so no transimpedance front end is needed. This datasheet is preliminary: every figure comes from schematic simulations, several rows of the specification are not met yet, and no block is drawn.

## Operating conditions

| parameter | min | typ | max | unit |
|---|---|---|---|---|
| supply vdd | 1.7 | 1.8 | 1.9 | V |
| temperature | -10 | 27 | 70 | C |
| sample rate | | 2 | | MS/s |
| differential full scale (I(inp) - I(inn)) | -8 | | +8 | µA |
| input pin voltage (inp, inn), held by the converter | 0.50 | 0.56 | 0.61 | V |
| master current into imaster | | 8 | | µA |
| phi1, phi2 high time, gap | | 225, 25 | | ns |

The input pin voltage is that of pre_csh_settle over full-scale steps at the three corners, on the cells of commit bfffb55 (`doc/sample_hold.md`).

## Pins

| pin | direction | description |
|---|---|---|
| inp, inn | in | sensor current, positive into the pin; I(inp) = +Iin/2, I(inn) = -Iin/2 |
| phi1, phi2 | in | non-overlapping two-phase clock, 2 MHz; the input is sampled at the fall of phi2 |
| imaster | in | 8 µA master current into the pin; it sets full scale |
| d1 .. d7 | out | stage decisions, full swing, d1 is the MSB |
| p1 (clk_logic) | out | logic clock for bit_align |
| vdd, vss | supply | |

bit_align turns d1 to d7 into code[6:0]. The code of a sample appears on the fifth rising edge of clk_logic after the fall of phi2 that sampled it. Code 0 stands for -FS and code 127 for +FS, and the ideal code of an input Iin is floor((Iin / 8 µA + 1) x 64), limited to 0 to 127.

## Performance

The table of results, with the run that made every figure, is in the README, and the open rows are listed in `signoff/pending`.

![DC code error at typical](plots/dc_code_error.png)

![Spectrum of a 937.5 kHz tone at typical](plots/tone_spectrum.png)

Both plots were made by `scripts/plot_datasheet.py` from the tt runs of dc_codes and tone in the `signoff run` of commit 7c9cdd7. The DC errors of 1 LSB lean toward mid-scale beyond about +-4 uA, a gain about 1.1 to 1.4 % low that the bench's 10 Mohm beside the master source causes (see the limitations below).

## Known limitations

- The converter's gain reads about 1.1 to 1.4 % low, because the 10 Mohm beside the master source adds about 0.12 uA to the 8 uA master current while ref_master holds its pin near 0.6 V. Codes beyond about +-4 uA lean 1 LSB toward mid-scale. At ss, 1.7 V, -10 C, full-scale inputs were also seen to read more than 1 LSB off with a near-ideal master source.
- Power at typical is 1.70 mW, above the 1.6 mW limit. The pre-sample/hold draws about 108 uA and each CSHA about 95 uA.
- The pre-sample/hold distorts at 937.5 kHz (HD3 of -46 to -51 dBc against the -55 dBc budget).
- The front-end noise estimate is 33 to 36 nA rms, above its 30 nA limit.
- With mismatch, the converter was seen to miss codes at mid-scale, because the stage 1 residue offset is far above the 31 nA that the DNL needs.
- With the input at the centre of code 90, the converter starts within 7 samples of the end of a 1 µs supply ramp at every corner. With -7.69 uA held from the ramp it takes 8 samples at tt and at ff, 1.9 V, 70 C, and at ss, 1.7 V, -10 C that input still reads 2 LSB off.
- The tone gives 46.46 dB SNDR at tt.
- With mismatch in its sender, the comparator was seen not to resolve small inputs in some samples at every corner.
- The comparator's speed, every feedback loop and the CSHA gain meet their rows. The tables are in the README.
