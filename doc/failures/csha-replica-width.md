# csha: scaled replicas missed the unit current

The common-mode reference was first a quarter-width replica of one unit pair. At the same gate voltage the wide holder carried 7% less per micron than the narrow replica, so every output line kept a common-mode offset of about 0.8 uA. A half-current replica made of full-width units stacked twice in length was closer at tt (1.5%), but at ss the six-high nfet stack lost 8% to body effect, the holders ran below the output sinks and the sink cascodes fell into triode, which cost 4 to 6% of gain. The replica is now one unit of each kind with the unit's own cascode density, and the gain at tt came to within 1%.
