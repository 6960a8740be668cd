* Gretil datasheet ambient bench: transimpedance against DC photocurrent
* ---------------------------------------------------------------------------
* ambient.sp    Transimpedance and range ratio against DC photocurrent
* ---------------------------------------------------------------------------

.include ../rig.spice

.param idc = 0
idc VPD IN dc {idc}
iin VPD IN dc 0 ac 1

.control
set num_threads=1
set filetype=binary
save outp outn

* Result plot, filled level by level. compose would read a list such as
* "12.3 -2.3" as one difference, so each value is stored by index instead.
setplot new
set results = $curplot
compose idc_ua values 0 10 20 30 40 50 60 70 80 90 100 110 120 130 140 160 200
let zt_high_dbohm  = vector(17)
let range_ratio_db = vector(17)
let k = 0

* Both ranges at 10 MHz at each level
foreach level 0 10 20 30 40 50 60 70 80 90 100 110 120 130 140 160 200
  alterparam idc = {$level*1e-6}
  alterparam rsel = 0
  reset
  ac lin 1 10meg 10meg
  let zt = db(mag(v(outp) - v(outn)))
  set high = $curplot
  alterparam rsel = 1
  reset
  ac lin 1 10meg 10meg
  let zt = db(mag(v(outp) - v(outn)))
  set low = $curplot
  setplot $results
  let zt_high_dbohm[k]  = {$high}.zt
  let range_ratio_db[k] = {$high}.zt - {$low}.zt
  let k = k + 1
end

* Curves against the DC photocurrent
setplot $results
setscale idc_ua
write ambient.raw idc_ua zt_high_dbohm range_ratio_db
let zt_high_0ua_dbohm   = zt_high_dbohm[0]
let zt_high_100ua_dbohm = zt_high_dbohm[10]
let range_ratio_100ua_db = range_ratio_db[10]
print zt_high_0ua_dbohm zt_high_100ua_dbohm range_ratio_100ua_db
.endc

.end
