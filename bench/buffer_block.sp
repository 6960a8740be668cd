* buffer_block: output buffer and common-mode loop into the comparator load
* ---------------------------------------------------------------------------
* buffer_block.sp    Output buffer gain, bandwidth and common-mode loop
* ---------------------------------------------------------------------------

.include ../ip/output_buffer.spice
.include loads.spice

* indrop        input common mode below the supply
* acdm, accm    differential and common-mode AC drive
* ropen         resistance from VLOOP to ground, 1 Ohm opens the loop
* tstep         time of the 50 mV supply step
* tret          time of the large return at the input
.param indrop=0.06 acdm=1 accm=0 ropen=1e12 tstep=10 tret=20n

* ---------------------------------------------------------------------------
* Supplies and bias
* ---------------------------------------------------------------------------

vdd    vdd     0        dc {vdd} pwl(0 {vdd} {tstep} {vdd} {tstep+1n} {vdd+0.05})
vidd   vdd     vdd_buf  0
vcmp   vcmp    0        {vdd}

* VB_BUF and VB_P unit diodes at 10 uA, decoupled as in the bias cell
ibuf   vdd     vb_buf   10u
xm_bd  vb_buf  vb_buf   0       0    sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
cbuf   vb_buf  0        1p
ip     vb_p    0        10u
xm_pd  vb_p    vb_p     vdd     vdd  sky130_fd_pr__pfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
cp     vb_p    vdd      1p

* ---------------------------------------------------------------------------
* Input from gain2
* ---------------------------------------------------------------------------
* The common mode sits indrop under the DC supply and holds still through
* the supply step. The return is 80 mV a side, as far as gain2 clips.

vicm   cmin    0        dc {vdd-indrop} ac {accm}
vdp    inp_s   cmin     dc 0 ac {0.5*acdm} pulse(0 80m {tret} 0.5n 0.5n 20n 1)
vdn    cmin    inn_s    dc 0 ac {0.5*acdm} pulse(0 80m {tret} 0.5n 0.5n 20n 1)
rsp    inp_s   inp      400
rsn    inn_s   inn      400

* ---------------------------------------------------------------------------
* Buffer and load
* ---------------------------------------------------------------------------

xbuf   inp inn outp outn vb_buf vdd_buf 0 output_buffer
xcmp   outp outn vcmp 0 comparator_load
ropen  xbuf.vloop 0     {ropen}

.control
set num_threads=1

* Operating point
op
let cm_v      = (v(outp)+v(outn))/2
let vcm_v     = 0.583*v(vdd)
let cm_err_mv = 1000*(cm_v - vcm_v)
let idd_ma    = 1000*i(vidd)
let vos_out   = v(outp)-v(outn)
print cm_v vcm_v cm_err_mv idd_ma

* Differential gain and bandwidth
ac dec 50 1meg 10g
let gd = v(outp)-v(outn)
meas ac gain_10m find vm(gd) at=10meg
let g3 = gain_10m/sqrt(2)
meas ac bw_hz when vm(gd)=g3 fall=1
let buf_gain_db   = 20*log10(gain_10m)
let buf_bw_mhz    = bw_hz/1e6
let buf_offset_mv = 1000*op1.vos_out/gain_10m
print buf_gain_db buf_bw_mhz buf_offset_mv

* Large return
tran 0.1n 100n
let cm   = (v(outp)+v(outn))/2
let dout = v(outp)-v(outn)
meas tran cm_low min cm
meas tran cm_high max cm
meas tran dout_high max dout
let cm_return_min_v = cm_low
let cm_return_max_v = cm_high
let dout_return_mv  = 1000*dout_high
print cm_return_min_v cm_return_max_v dout_return_mv

* Supply step
* The deviation is taken against the mean of the last 200 ns. Ringing is the
* largest excursion past that value after the first crossing, over the
* largest deviation.
alterparam tstep=0.5u
alterparam tret=10
reset
tran 1n 2.5u
let cm = (v(outp)+v(outn))/2
meas tran cm_final avg cm from=2.3u to=2.5u
let dev    = cm - cm_final
let count  = length(dev)
let i      = 0
let devmax = 0
let side   = 1
while i < count
  if time[i] > 0.5u
    if abs(dev[i]) > devmax
      let devmax = abs(dev[i])
      let side = 1
      if dev[i] < 0
        let side = -1
      end
    end
  end
  let i = i + 1
end
let i       = 0
let crossed = 0
let past    = 0
while i < count
  if time[i] > 0.5u
    if side*dev[i] <= 0
      let crossed = 1
    end
    if crossed > 0
      if -side*dev[i] > past
        let past = -side*dev[i]
      end
    end
  end
  let i = i + 1
end
let cm_ringing_pct = 100*past/devmax
let cm_step_mv     = 1000*devmax
print cm_ringing_pct cm_step_mv

* Loop bandwidth
* Input common mode reaches the output above the loop's unity-gain
* frequency only, so the -3 dB point of that response is taken as it.
alterparam acdm=0
alterparam accm=1
alterparam tstep=10
reset
ac dec 50 10k 1g
let cmo = (v(outp)+v(outn))/2
meas ac cm_hf find vm(cmo) at=300meg
let h3 = cm_hf/sqrt(2)
meas ac loop_hz when vm(cmo)=h3 rise=1
let cm_loop_mhz = loop_hz/1e6
print cm_loop_mhz

* Open loop
alterparam ropen=1
reset
op
let cm_open_v = (v(outp)+v(outn))/2
print cm_open_v
.endc

.end
