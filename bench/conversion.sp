conversion gain and active power
* RF 2.45 GHz at -30 dBm and LO 2.2 GHz at -5 dBm, both from 50 ohm through ideal baluns.
* IF 250 MHz into 2 kohm and 0.25 pF. The post script takes the Fourier terms over 40 to 60 ns.

.param rf_dbm=-30 lo_dbm=-5
.param rf_emf={sqrt(0.4*pwr(10, rf_dbm/10))}
.param lo_emf={sqrt(0.4*pwr(10, lo_dbm/10))}

* supply, with the reference current drawn from it
vdd vdd 0 {vdd}
iref vdd iref 50u

* enables held high
vbias bias_en_s 0 {vdd}
rbias bias_en_s bias_en 100
vlo lo_en_s 0 {vdd}
rlo lo_en_s lo_en 100
vif if_en_s 0 {vdd}
rif if_en_s if_en 100

* RF source and balun: no DC path, the gates are biased inside
vrf rf_s 0 dc 0 sin(0 {rf_emf} 2.45g)
rrf rf_s rf_a 50
lrfa rf_a 0 200n
lrfb rfp rfn 200n
krf lrfa lrfb 0.99999

* LO source and balun
vlos lo_s 0 dc 0 sin(0 {lo_emf} 2.2g)
rlos lo_s lo_a 50
llosa lo_a 0 200n
llosb lop lon 200n
* the secondary's DC reference, since the limiter couples its inputs through MIM caps
rlopdc lop 0 1meg
rlondc lon 0 1meg
klo llosa llosb 0.99999

xdut vdd 0 rfp rfn lop lon ifp ifn iref bias_en lo_en if_en mixer_analog

* next stage
rload ifp ifn 2k
cload ifp ifn 0.25p

.save v(ifp) v(ifn) v(rfp) v(rfn) i(vdd) v(xdut.lop_i) v(xdut.lon_i)
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=10
tran 2p 60n 0 2p
linearize v(ifp) v(ifn) v(rfp) v(rfn) i(vdd) v(xdut.lop_i) v(xdut.lon_i)
wrdata conversion.txt v(ifp) v(ifn) v(rfp) v(rfn) i(vdd) v(xdut.lop_i) v(xdut.lon_i)
.endc
.end
