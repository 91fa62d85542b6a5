# Rm1 loop tracked the gap and had little phase margin

After the loop gains were raised, two effects remained. The Rm1 loop crossed unity near 125 MHz with 47 degrees of phase margin, and in the 10 ns between the opening of S1 and of S4 the Rm1 outputs ramped fast enough (the copy A input leaves at the fall of clk_a) for the still-closed Rm3 loop to store part of the ramp. A 50 fF MIM capacitor on each Rm1 output slows that node. The unity-gain frequency dropped to about 37 MHz with 80 degrees of margin, and the known-offset bench read 40.5 nA for 40 nA.
