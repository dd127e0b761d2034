* Gain of code 7 along the signal path at 2 MHz, and the gate bias, @CORNER@, @TEMP@ C, @VDD@ V
.lib @LIB@ @CORNER@
.temp @TEMP@
.param vsup=@VDD@
.include standins.inc

.control
set num_threads=1
op
print v(vbi) v(xdut.gp) v(xdut.gn) v(xdut.xgm.sp)
ac lin 1 2e6 2e6
let gate_db = db(v(xdut.gp) - v(xdut.gn))
let source_db = db(v(xdut.xgm.sp) - v(xdut.xgm.sn))
let follower_db = source_db - gate_db
let out_db = db(v(outp) - v(outn))
print gate_db follower_db source_db out_db
.endc
.end
