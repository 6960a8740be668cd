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

* Both ranges at 10 MHz at each level
set high_list  = ( )
set ratio_list = ( )
foreach level 0 20 40 60 80 90 100 110 120 130 140 160 200
  alterparam idc = {$level*1e-6}
  alterparam rsel = 0
  reset
  ac lin 1 10meg 10meg
  let zt_high = db(mag(v(outp) - v(outn)))
  set zt_high_db = "$&zt_high"
  alterparam rsel = 1
  reset
  ac lin 1 10meg 10meg
  let ratio = $zt_high_db - db(mag(v(outp) - v(outn)))
  set high_list  = ( $high_list $zt_high_db )
  set ratio_list = ( $ratio_list "$&ratio" )
end

* Curves against the DC photocurrent
echo high $high_list
echo ratio $ratio_list
setplot new
compose idc_ua values 0 20 40 60 80 90 100 110 120 130 140 160 200
compose zt_high_dbohm values $high_list
compose range_ratio_db values $ratio_list
setscale idc_ua
write ambient.raw idc_ua zt_high_dbohm range_ratio_db
let zt_high_0ua_dbohm   = zt_high_dbohm[0]
let zt_high_100ua_dbohm = zt_high_dbohm[6]
print zt_high_0ua_dbohm zt_high_100ua_dbohm
.endc

.end
