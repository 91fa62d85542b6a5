# pre_csh: conveyor cut-off on large steps

With 2 to 4 uA in the conveyor, the charge shared when the copy gates reconnect and any full-scale step cut the conveyor off, the input node rose by 0.2 V and the loop went into a slow relaxation. The conveyor now carries about 6.5 uA, mostly from a large static source, and an overflow pfet passes the static excess to the loop output when the sense diode cuts off, so the loop slews both ways. The sense diode also had to move to a narrower device with a wider level shift, because the first one left the static source in triode at ff and halved the loop gain there.
