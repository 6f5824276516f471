cmfb_loop: IF common-mode loop gain by double injection at the error amplifier output
* The loop is the core's own: bias block, gm stage, quad with the LO frozen in each state,
* split loads and the error amplifier, with the IF load across IFP and IFN.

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

* loop under test, broken at VCMFB
xamp vsns vref vcmfb_amp vbn en en_b vdd 0 cmfb_amp
vinj vcmfb vcmfb_amp dc 0 ac {vac}
iinj 0 vcmfb_amp dc 0 ac {iac}
xload ifp ifn vbp vcmfb vsns clamp clamp_b vdd 0 load_cmfb

* IF load
rif ifp ifn 2k
cif ifp ifn 0.25p

* the stage below: gm stage biased as in the macro, RF source at rest, quad with the LO frozen
* lostate 0 holds LOP_I high, lostate 1 LON_I
xrbiasp vrfcm rfp 0 sky130_fd_pr__res_high_po_0p35 L=9
xrbiasn vrfcm rfn 0 sky130_fd_pr__res_high_po_0p35 L=9
rrf rf_a 0 50
lrfa rf_a 0 200n
lrfb rfp rfn 200n
krf lrfa lrfb 0.99999
xgm rfp rfn dp dn vbt 0 gm_stage
elop lop_i vlocm state 0 1
elon lon_i vlocm state 0 -1
vstate state 0 {lo_swing*(1 - 2*lostate)}
xquad dp dn lop_i lon_i ifp ifn 0 switch_quad

* common-mode current step for the transient cross-check
istepp 0 ifp pwl(0 0 100n 0 101n {istep})
istepn 0 ifn pwl(0 0 100n 0 101n {istep})

.save v(vcmfb) v(vcmfb_amp) v(ifp) v(ifn) v(vref) i(vinj)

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

  * voltage injection, Tv = -v(amp side)/v(load side)
  alterparam vac=1
  alterparam iac=0
  reset
  ac dec 40 10k 10g
  let tv = -v(vcmfb_amp)/v(vcmfb)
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
