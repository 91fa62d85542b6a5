# Supply power read a deck parameter inside the control block

The first dc_codes deck computed the power as the mean supply current times {vdd} inside the .control block. ngspice does not substitute deck parameters there, so the line failed and voided the run. The deck now measures the mean of v(vdd) over the same window and multiplies the two measured values.
