model: whole-circuit transient, one or two RF tones
* Tones at f1 and f2 (emf1 and emf2, peak EMF) in series behind one 50 ohm source and an ideal balun,
* LO 2.2 GHz at -5 dBm, IF into 2 kohm and 0.25 pF. scripts/model.tcl sets the tones for each run:
* 2.45 GHz alone for the gain, 2.30 and 2.60 GHz for the gain at the IM3 frequencies, 2.40 and
* 2.50 GHz for the two-tone runs.

.param f1=2.45g emf1=0.02 f2=2.30g emf2=0 lo_dbm=-5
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

* RF tones and balun
vrf1 rf_s rf_m dc 0 sin(0 {emf1} {f1})
vrf2 rf_m 0 dc 0 sin(0 {emf2} {f2})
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

.save v(ifp) v(ifn) v(rfp) v(rfn)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=10
tran 2p 60n 0 2p
let if_diff = v(ifp) - v(ifn)
let rf_diff = v(rfp) - v(rfn)
linearize if_diff rf_diff
wrdata tones.txt if_diff rf_diff
.endc
.end
