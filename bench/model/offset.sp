* Gretil model: offset over ten mismatch draws
* ---------------------------------------------------------------------------
* offset.sp    High-range offset for ten fixed seeds
* ---------------------------------------------------------------------------

.include chain_mismatch.spice

iin VPD IN dc 0 ac 1

.control
set num_threads=1
let offset = vector(10)
let zt = vector(10)

* mc_source redraws every mismatch parameter from the seed just set. The
* header carries no seed option, since a re-read would reset it.
let sample = 0
while sample lt 10
  let seed = sample + 1
  setseed $&seed
  mc_source
  op
  let const.offset[sample] = v(outp) - v(outn)
  ac lin 1 10meg 10meg
  let const.zt[sample] = mag(v(outp) - v(outn))
  let sample = sample + 1
end

setplot const
write model_offset.raw offset zt
.endc

.end
