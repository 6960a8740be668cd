* Gretil datasheet ac bench: transimpedance curves in both ranges
* ---------------------------------------------------------------------------
* ac.sp    Transimpedance against frequency in both ranges
* ---------------------------------------------------------------------------

.include ../rig.spice

iin VPD IN dc 0 ac 1

.control
set num_threads=1
set filetype=binary
save outp outn

* High range
ac dec 40 1k 10g
let zt_high    = v(outp) - v(outn)
let zt_high_db = db(zt_high)
meas ac zt_high_dbohm find zt_high_db at=10meg

* Low range
alterparam rsel = 1
reset
ac dec 40 1k 10g
let zt_low    = v(outp) - v(outn)
let zt_low_db = db(zt_low)
meas ac zt_low_dbohm find zt_low_db at=10meg

* Both curves on the low-range plot, whose frequencies are the same
let zt_high = ac1.zt_high
write ac.raw zt_high zt_low
.endc

.end
