# 7-bit 2 MS/s current-mode pipelined ADC

This IP digitizes a differential sensor current of ±8 µA full scale (1 LSB = 125 nA) at 2 MS/s on SKY130 1.8 V devices. A cascoded pre-sample/hold feeds seven 1-bit nonrestoring stages without redundancy, the last of them a comparator only. Each stage doubles its held residue in a current sample/hold amplifier (CSHA) whose gain of two is set by device ratios, and subtracts or adds full scale through a reference pair that is crossed by the stage decision. Each comparator cancels its own offset in the current domain with Rm-Gm auto-zero loops and no floating capacitor. The design follows the reference nonrestoring algorithm of C.-Y. Wu, C.-C. Chen and J.-J. Cho, "A CMOS Transistor-Only 8-b 4.5-Ms/s Pipelined Analog-to-Digital Converter Using Fully-Differential Current-Mode Circuit Techniques" (Sections II to IV).

## Status

The repository holds the sign-off configuration, the bit-alignment logic with its testbench and the measurement scripts with their tests. The analog blocks and the whole converter are still being built, so no row of the specification is met yet. Every open item is listed in `signoff/pending`.

## Tools

You need the `signoff` command, ngspice 45 with XSPICE and Icarus co-simulation, Icarus Verilog, Yosys, OpenROAD with its flow scripts in `$FLOW_HOME`, and the sky130A PDK in `$PDK_ROOT`. Only a sign-off run whose last line reads `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failing item is listed in `signoff/pending`.

## Use

Set up a fresh machine and run the tests and the whole sign-off:

    make setup check

Set up and convert the DC staircase on transistors at typical, printing each code:

    make setup convert
