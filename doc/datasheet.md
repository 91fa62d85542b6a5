# ADC7 datasheet (preliminary)

ADC7 is a 7-bit, 2 MS/s fully differential current-mode pipelined analog-to-digital converter for sensor currents of ±8 µA full scale, on SKY130 1.8 V devices. It takes the sensor current directly on a regulated low-impedance input, so no transimpedance front end is needed. This datasheet is preliminary: every figure comes from schematic simulations, several rows of the specification are not met yet, and no block is drawn.

## Operating conditions

| parameter | min | typ | max | unit |
|---|---|---|---|---|
| supply vdd | 1.7 | 1.8 | 1.9 | V |
| temperature | -10 | 27 | 70 | C |
| sample rate | | 2 | | MS/s |
| differential full scale (I(inp) - I(inn)) | -8 | | +8 | µA |
| input node voltage, held by the converter | | 0.69 | | V |
| master current into imaster | | 8 | | µA |
| phi1, phi2 high time, gap | | 225, 25 | | ns |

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

Both plots were made by `scripts/plot_datasheet.py` from the tt runs of dc_codes and tone in the `signoff run` of commit aa32c39. The DC errors above 1 LSB are the samples before the CSHAs have started, and about the first half of the tone's 32 samples fall in that time too, so its spectrum shows the start-up more than the distortion of a running converter.

## Known limitations

- The CSHAs start slowly. Their sink gates and common mode settle about 10 us after the supply ramp, so codes are wrong by up to 36 LSB for about the first 25 samples, and the power-up, DC and tone rows fail on those samples. From about the 26th sample after the ramp every code of the DC staircase at tt is within 1 LSB.
- The pre-sample/hold distorts at 937.5 kHz (HD3 of -46 to -51 dBc against the -55 dBc budget).
- The front-end noise estimate is 33 to 36 nA rms, above its 30 nA limit.
- The stage 1 residue offset over mismatch has not been measured on the rebuilt cells. A variant of the CSHA with the same 60 um2 units spread it by about 0.5 uA at 1 sigma, far above the 31 nA that the DNL needs.
- Power at typical is 1.42 mW, within the 1.6 mW limit.
- The comparator's speed and offset, every feedback loop and the CSHA gain meet their rows. One comparator mismatch seed of 120 stalls in its operating point. The tables are in the README.
