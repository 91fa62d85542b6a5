# ref_slave: source current follows the line voltage

With a W=60 L=0.15 pfet cascode the source delivered 0.87% less on a 1.05 V line than on a 0.6 V line at tt (ref_line_pct), because the cascode's gm·ro was about 10 and the gm/Id 5 source sat only 0.09 V above its saturation voltage. The cascodes are now W=20 L=0.5 (pfet, in its own well tied to its source, which keeps |Vgs| near 1.06 V at ss) and W=12 L=1 (nfet), with the main drains held 0.41 to 0.50 V from the rail. ref_line_pct is now 0.006 to 0.028% over the three corners.
