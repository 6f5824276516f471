cmfb_loop: IF common-mode loop gain by double injection between VCMFB and VSTEER
* The loop is broken at the core's boundary: the error amplifier's output VCMFB on one side,
* the steered load gates VSTEER on the other. Around it sit the bias block, the RF gate bias
* and the IF load. The limiter is replaced by a frozen LO on the quad gates, one state at a time.

.param vac=0 iac=0 lostate=0 istep=20u lo_swing=0.35

* supply, reference current and the bias block
vdd vdd 0 {vdd}
iref vdd iref 50u
ven en 0 {vdd}
venb en_b 0 0
xbias iref en en_b vbt vbp vbl vbn vrfcm vlocm vref vdd 0 bias_mirror

* clamp open
vclamp clamp 0 0
vclampb clamp_b 0 {vdd}

* core, with VSTEER driven from VCMFB through the injection points
xcore rfp rfn lop_i lon_i ifp ifn vbt vbp vbn vref vcmfb vsteer clamp clamp_b en en_b vdd 0 mixer_core
vinj vsteer vcmfb dc 0 ac {vac}
iinj 0 vcmfb dc 0 ac {iac}

* IF load
rif ifp ifn 2k
cif ifp ifn 0.25p

* RF gate bias as in mixer_analog, source at rest
xrbiasp vrfcm rfp 0 sky130_fd_pr__res_high_po_0p35 L=9
xrbiasn vrfcm rfn 0 sky130_fd_pr__res_high_po_0p35 L=9
rrf rf_a 0 50
lrfa rf_a 0 200n
lrfb rfp rfn 200n
krf lrfa lrfb 0.99999

* frozen LO in place of the limiter, about VLOCM
* lostate 0 holds LOP_I high, lostate 1 LON_I
elop lop_i vlocm state 0 1
elon lon_i vlocm state 0 -1
vstate state 0 {lo_swing*(1 - 2*lostate)}

* common-mode current step for the transient cross-check
istepp 0 ifp pwl(0 0 100n 0 101n {istep})
istepn 0 ifn pwl(0 0 100n 0 101n {istep})

.save v(vcmfb) v(vsteer) v(ifp) v(ifn) v(vref) i(vinj)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

op
let ifcm = (v(ifp) + v(ifn))/2
let cmerr = 1000*(ifcm - v(vref))
echo "if_cm_v = $&ifcm"
echo "if_cm_error_mv = $&cmerr"
let vcmfbop = v(vcmfb)
echo "vcmfb_v = $&vcmfbop"

foreach state 0 1
  alterparam lostate=$state

  * voltage injection, Tv = -v(amplifier side)/v(load side)
  alterparam vac=1
  alterparam iac=0
  reset
  ac dec 40 10k 10g
  let tv = -v(vcmfb)/v(vsteer)
  let tv_re = real(tv)
  let tv_im = imag(tv)
  wrdata loop_tv_{$state}.txt tv_re tv_im

  * current injection, Ti = (current into the amplifier)/(current into the load)
  alterparam vac=0
  alterparam iac=1
  reset
  ac dec 40 10k 10g
  let iload = -i(vinj)
  let ti = (1 - iload)/iload
  let ti_re = real(ti)
  let ti_im = imag(ti)
  wrdata loop_ti_{$state}.txt ti_re ti_im
end

alterparam lostate=0
alterparam vac=0
alterparam iac=0
reset
tran 0.1n 400n
let ifcm = (v(ifp) + v(ifn))/2
wrdata cm_step.txt v(vcmfb) ifcm
.endc
.end
