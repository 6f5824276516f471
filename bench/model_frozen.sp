model: IF port impedance of the core at 250 MHz with the LO frozen
* The bias block, the core with its CM loop closed, the RF gate bias and the IF load, with the
* enables and the clamp driven through kit inverters as in mixer_analog. The quad gates are held
* about VLOCM in one switching state, as in bench/cmfb_loop.sp. A unit AC current into IFP reads
* the differential impedance, clamp open and closed, in each LO state.

.param lostate=0 clamped=0 lo_swing=0.35

vdd vdd 0 {vdd}
iref vdd iref 50u

* enables
vbias bias_en 0 {vdd}
xinvbias bias_en 0 0 vdd vdd bias_off sky130_fd_sc_hd__inv_1
xbufbias bias_off 0 0 vdd vdd bias_on sky130_fd_sc_hd__inv_1
vif if_en 0 {vdd*(1 - clamped)}
xinvif if_en 0 0 vdd vdd clamp sky130_fd_sc_hd__inv_1
xbufif clamp 0 0 vdd vdd clamp_b sky130_fd_sc_hd__inv_1

xbias iref bias_on bias_off vbt vbp vbl vbn vrfcm vlocm vref vdd 0 bias_mirror
xcore rfp rfn lop_i lon_i ifp ifn vbt vbp vbn vref vcmfb vcmfb clamp clamp_b bias_on bias_off vdd 0 mixer_core

* RF gate bias as in mixer_analog, and the RF wiring that its extraction adds to the core's, source at rest
xrbiasp vrfcm rfp 0 sky130_fd_pr__res_high_po_0p35 L=9
xrbiasn vrfcm rfn 0 sky130_fd_pr__res_high_po_0p35 L=9
cwrfp rfp 0 18f
cwrfn rfn 0 18f
rrf rf_a 0 50
lrfa rf_a 0 200n
lrfb rfp rfn 200n
krf lrfa lrfb 0.99999

* frozen LO: lostate 0 holds LOP_I high, lostate 1 LON_I
elop lop_i vlocm state 0 1
elon lon_i vlocm state 0 -1
vstate state 0 {lo_swing*(1 - 2*lostate)}

* IF load and the test current
rload ifp ifn 2k
cload ifp ifn 0.25p
iport ifn ifp dc 0 ac 1

.save v(ifp) v(ifn)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=10

foreach clamped 0 1
  alterparam clamped=$clamped
  foreach state 0 1
    alterparam lostate=$state
    reset
    ac lin 1 250meg 250meg
    let z_re = real(v(ifp) - v(ifn))
    let z_im = imag(v(ifp) - v(ifn))
    wrdata frozen_{$clamped}_{$state}.txt z_re z_im
  end
end
.endc
.end
