two-tone intermodulation
* Tones at 2.40 and 2.50 GHz (IF 200 and 300 MHz, IM3 at 100 and 400 MHz), or gain tones at
* 2.30 and 2.60 GHz, from 50 ohm through an ideal balun. LO 2.2 GHz at -5 dBm.
* scripts/twotone.tcl sets tone_dbm, f1 and f2 for each run and reads twotone.txt.

.param tone_dbm=-13 f1=2.40g f2=2.50g lo_dbm=-5
.param tone_emf={sqrt(0.4*pwr(10, tone_dbm/10))}
.param lo_emf={sqrt(0.4*pwr(10, lo_dbm/10))}

vdd vdd 0 {vdd}
iref vdd iref 50u

vbias bias_en_s 0 {vdd}
rbias bias_en_s bias_en 100
vlo lo_en_s 0 {vdd}
rlo lo_en_s lo_en 100
vif if_en_s 0 {vdd}
rif if_en_s if_en 100

* two tones in series behind one 50 ohm source
vrf1 rf_s rf_m dc 0 sin(0 {tone_emf} {f1})
vrf2 rf_m 0 dc 0 sin(0 {tone_emf} {f2})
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

.save v(ifp) v(ifn)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=10
tran 2p 60n 0 2p
let if_diff = v(ifp) - v(ifn)
linearize if_diff
wrdata twotone.txt if_diff
.endc
.end
