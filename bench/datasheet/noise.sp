* Gretil datasheet noise bench: input-referred noise density, high range
* ---------------------------------------------------------------------------
* noise.sp    Input-referred noise density in the high range
* ---------------------------------------------------------------------------

.include ../rig.spice

iin VPD IN dc 0 ac 1

.control
set num_threads=1
set filetype=binary

* Output noise density
noise v(outp, outn) iin dec 20 100k 1g
setplot noise1
let vn_out = onoise_spectrum

* Transimpedance on the same frequencies
save outp outn
ac dec 20 100k 1g
let zt      = mag(v(outp) - v(outn))
let vn_out  = noise1.vn_out
let in_density = vn_out / zt
meas ac density_1mhz find in_density at=1meg
meas ac density_10mhz find in_density at=10meg
meas ac density_100mhz find in_density at=100meg
let in_density_1mhz_pa   = density_1mhz * 1e12
let in_density_10mhz_pa  = density_10mhz * 1e12
let in_density_100mhz_pa = density_100mhz * 1e12
print in_density_1mhz_pa in_density_10mhz_pa in_density_100mhz_pa
write noise.raw vn_out zt in_density
.endc

.end
