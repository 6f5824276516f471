noise figure estimate with the quad frozen
* ngspice has no periodic noise analysis, so the quad is held in each switching state and .noise
* gives the noise at the 250 MHz IF referred to the 50 ohm RF source. scripts/noise_post.tcl adds
* the square-wave folding term and reports the worse state as an estimate.


.param lo_swing=0.35

vdd vdd 0 {vdd}
iref vdd iref 50u
von bias_on 0 {vdd}
voff bias_off 0 0
vclamp clamp 0 0
vclampb clamp_b 0 {vdd}

xbias iref bias_on bias_off vbt vbp vbl vbn vrfcm vlocm vref vdd 0 bias_mirror
xcore rfp rfn lop_i lon_i ifp ifn vbt vbp vbn vref vcmfb vcmfb clamp clamp_b bias_on bias_off vdd 0 mixer_core
xrbiasp vrfcm rfp 0 sky130_fd_pr__res_high_po_0p35 L=9
xrbiasn vrfcm rfn 0 sky130_fd_pr__res_high_po_0p35 L=9

* quad gates frozen at VLOCM plus or minus the LO swing
elop lop_i vlocm state 0 1
elon lon_i vlocm state 0 -1
vstate state 0 {lo_swing}

* RF source and balun
vrf rf_s 0 dc 0 ac 1
rrf rf_s rf_a 50
lrfa rf_a 0 200n
lrfb rfp rfn 200n
krf lrfa lrfb 0.99999

rload ifp ifn 2k
cload ifp ifn 0.25p

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=10
noise v(ifp,ifn) vrf lin 1 250meg 250meg
wrdata noise_a.txt inoise_spectrum onoise_spectrum
alterparam lo_swing = -0.35
reset
noise v(ifp,ifn) vrf lin 1 250meg 250meg
wrdata noise_b.txt inoise_spectrum onoise_spectrum
.endc
.end
