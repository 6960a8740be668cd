* Gretil noise bench: high-range output noise referred to the input
* ---------------------------------------------------------------------------
* noise.sp    High-range noise referred to the input
* ---------------------------------------------------------------------------

.include rig.spice

iin VPD IN dc 0 ac 1

.control
set num_threads=1

* Output noise, 100 kHz to 1 GHz
noise v(outp, outn) iin dec 20 100k 1g
setplot noise2
let vn_out = onoise_total

* Transimpedance at 10 MHz
ac lin 1 10meg 10meg
let zt10 = mag(v(outp) - v(outn))
let noise_in_na = noise2.vn_out / zt10 * 1e9
print noise_in_na
.endc

.end
