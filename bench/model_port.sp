model: IF port impedance at 250 MHz with the limiter's own LO
* LO 2.2 GHz at -5 dBm from 50 ohm through an ideal balun as in bench/conversion.sp, the RF source at
* rest behind its 50 ohm, the IF load on. A 250 MHz current into IFP reads the port's impedance while
* the quad switches, which the frozen LO of bench/model_frozen.sp cannot show.

.param lo_dbm=-5 if_current=50u
.param lo_emf={sqrt(0.4*pwr(10, lo_dbm/10))}

vdd vdd 0 {vdd}
iref vdd iref 50u

* enables held high
vbias bias_en_s 0 {vdd}
rbias bias_en_s bias_en 100
vlo lo_en_s 0 {vdd}
rlo lo_en_s lo_en 100
vif if_en_s 0 {vdd}
rif if_en_s if_en 100

* RF source at rest and balun
rrf rf_a 0 50
lrfa rf_a 0 200n
lrfb rfp rfn 200n
krf lrfa lrfb 0.99999

* LO source and balun, the secondary referred to ground through 1 Mohm
vlos lo_s 0 dc 0 sin(0 {lo_emf} 2.2g)
rlos lo_s lo_a 50
llosa lo_a 0 200n
llosb lop lon 200n
rlopdc lop 0 1meg
rlondc lon 0 1meg
klo llosa llosb 0.99999

xdut vdd 0 rfp rfn lop lon ifp ifn iref bias_en lo_en if_en mixer_analog

* IF load and the test current into IFP, about as large as the IF current at -30 dBm
rload ifp ifn 2k
cload ifp ifn 0.25p
iport ifn ifp dc 0 sin(0 {if_current} 250meg)

.save v(ifp) v(ifn)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=10
tran 2p 60n 0 2p
let if_diff = v(ifp) - v(ifn)
linearize if_diff
wrdata port.txt if_diff
.endc
.end
