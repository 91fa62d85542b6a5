# csha: gain bench overloaded the loading csha

csha_gain fed the doubled output of the csha under test straight into the loading csha, up to 8.5 uA per side. That csha's holder rests at about 6.4 uA, so a positive sample turned it off, its input node flew up, and the output cascodes of the csha under test compressed the measured current to 12 uA of the expected 17 uA. In the converter a reference pair subtracts FS first, so the bench now steers a ref_slave onto copy A with D taken from the sign of the held sample. The output is still measured ahead of the reference pair.
