* Gretil ac bench: transimpedance and bandwidth in both ranges
* ---------------------------------------------------------------------------
* ac.sp    Transimpedance and bandwidth in both ranges
* ---------------------------------------------------------------------------

.include rig.spice

iin VPD IN dc 0 ac 1

.control
set num_threads=1
set filetype=binary

* High range
ac dec 40 1k 10g
let zt      = mag(v(outp) - v(outn))
let zt_db   = db(zt)
meas ac zt_high_dbohm find zt_db at=10meg
let corner_db = zt_high_dbohm - 3
meas ac fl_high when zt_db=corner_db rise=1
meas ac fh_high when zt_db=corner_db fall=last
let fl_high_khz = fl_high / 1e3
let bw_high_mhz = fh_high / 1e6
print fl_high_khz
print bw_high_mhz

* Low range
alterparam rsel = 1
reset
ac dec 40 1k 10g
let zt      = mag(v(outp) - v(outn))
let zt_db   = db(zt)
meas ac zt_low_dbohm find zt_db at=10meg
let corner_db = zt_low_dbohm - 3
meas ac fh_low when zt_db=corner_db fall=last
let bw_low_mhz = fh_low / 1e6
print bw_low_mhz

* ac1 holds the high-range figures
let range_ratio_db = ac1.zt_high_dbohm - zt_low_dbohm
print range_ratio_db
.endc

.end
