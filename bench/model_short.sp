model: IF short-circuit current with the limiter's own LO
* RF 2.45 GHz at -30 dBm and LO 2.2 GHz at -5 dBm, both from 50 ohm through ideal baluns, as in
* bench/conversion.sp. A 0 V source from IFP to IFN carries the IF current, with the IF load beside it.

.param rf_dbm=-30 lo_dbm=-5
.param rf_emf={sqrt(0.4*pwr(10, rf_dbm/10))}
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

* RF source and balun
vrf rf_s 0 dc 0 sin(0 {rf_emf} 2.45g)
rrf rf_s rf_a 50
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

rload ifp ifn 2k
cload ifp ifn 0.25p
vshort ifp ifn 0

.save i(vshort) v(rfp) v(rfn)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=10
tran 2p 60n 0 2p
let if_short = i(vshort)
let rf_diff = v(rfp) - v(rfn)
linearize if_short rf_diff
wrdata short.txt if_short rf_diff
.endc
.end
