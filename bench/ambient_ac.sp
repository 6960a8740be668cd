* Gretil ambient ac bench: transimpedance under DC photocurrent
* ---------------------------------------------------------------------------
* ambient_ac.sp    Transimpedance and range ratio under DC photocurrent
* ---------------------------------------------------------------------------

.include rig.spice

.param idc = 15u
idc VPD IN dc {idc}
iin VPD IN dc 0 ac 1

.control
set num_threads=1
save outp outn

* Each level in both ranges; the figures carry the level in their names
foreach level 15 30 50
  alterparam idc = {$level*1e-6}
  alterparam rsel = 0
  reset
  ac lin 1 10meg 10meg
  let zt_high = db(mag(v(outp) - v(outn)))
  set zt_high_db = "$&zt_high"
  alterparam rsel = 1
  reset
  ac lin 1 10meg 10meg
  let zt_low = db(mag(v(outp) - v(outn)))
  let zt_high_{$level}ua_dbohm = $zt_high_db
  let range_ratio_{$level}ua_db = $zt_high_db - zt_low
  print zt_high_{$level}ua_dbohm range_ratio_{$level}ua_db
end
.endc

.end
