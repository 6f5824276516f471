blocker desensitisation
* Wanted tone at 2.45 GHz and a blocker at 2.48 GHz in series behind one 50 ohm source, ideal balun.
* LO 2.2 GHz at -5 dBm, IF into 2 kohm and 0.25 pF. scripts/blocker.tcl sets the levels and reads
* blocker.txt over 60 to 160 ns, whole periods of the 10 MHz grid that every tone sits on.

.param wanted_dbm=-40 blocker_dbm=-12 f_wanted=2.45g f_blocker=2.48g lo_dbm=-5 blocker_on=1
.param wanted_emf={sqrt(0.4*pwr(10, wanted_dbm/10))}
.param blocker_emf={blocker_on*sqrt(0.4*pwr(10, blocker_dbm/10))}
.param lo_emf={sqrt(0.4*pwr(10, lo_dbm/10))}

vdd vdd 0 {vdd}
iref vdd iref 50u

vbias bias_en_s 0 {vdd}
rbias bias_en_s bias_en 100
vlo lo_en_s 0 {vdd}
rlo lo_en_s lo_en 100
vif if_en_s 0 {vdd}
rif if_en_s if_en 100

vwanted rf_s rf_m dc 0 sin(0 {wanted_emf} {f_wanted})
vblocker rf_m 0 dc 0 sin(0 {blocker_emf} {f_blocker})
rrf rf_s rf_a 50
lrfa rf_a 0 200n
lrfb rfp rfn 200n
krf lrfa lrfb 0.99999

vlos lo_s 0 dc 0 sin(0 {lo_emf} 2.2g)
rlos lo_s lo_a 50
llosa lo_a 0 200n
llosb lop lon 200n
* the secondary's DC reference, since the limiter couples its inputs through MIM caps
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
tran 2p 160n 0 2p
let if_diff = v(ifp) - v(ifn)
let if_cm = 0.5 * (v(ifp) + v(ifn))
let rf_diff = v(rfp) - v(rfn)
linearize if_diff if_cm rf_diff
wrdata blocker.txt if_diff if_cm rf_diff
.endc
.end
