stack headroom at the two-tone test level
* Schematic only: reads device probes inside the core, which an extracted core does not have.
* Tones at 2.40 and 2.50 GHz, -13 dBm each, from 50 ohm through an ideal balun; LO 2.2 GHz at -5 dBm.
* scripts/headroom_post.tcl takes each device's least Vds - Vdsat over 40 to 60 ns.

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

* stack nodes and devices for the headroom figures
.save v(ifp) v(ifn) v(rfp) v(rfn)
.save v(xdut.xcore.dp) v(xdut.xcore.dn) v(xdut.xcore.xgm.sp) v(xdut.xcore.xgm.sn)
.save @m.xdut.xcore.xgm.xm1.msky130_fd_pr__nfet_01v8[vdsat] @m.xdut.xcore.xgm.xm2.msky130_fd_pr__nfet_01v8[vdsat]
.save @m.xdut.xcore.xgm.xm3.msky130_fd_pr__nfet_01v8[vdsat] @m.xdut.xcore.xgm.xm4.msky130_fd_pr__nfet_01v8[vdsat]
.save @m.xdut.xcore.xgm.xm1.msky130_fd_pr__nfet_01v8[id] @m.xdut.xcore.xgm.xm2.msky130_fd_pr__nfet_01v8[id]
.save @m.xdut.xcore.xquad.xm1.msky130_fd_pr__nfet_01v8[vdsat] @m.xdut.xcore.xquad.xm2.msky130_fd_pr__nfet_01v8[vdsat]
.save @m.xdut.xcore.xquad.xm3.msky130_fd_pr__nfet_01v8[vdsat] @m.xdut.xcore.xquad.xm4.msky130_fd_pr__nfet_01v8[vdsat]
.save @m.xdut.xcore.xquad.xm1.msky130_fd_pr__nfet_01v8[id] @m.xdut.xcore.xquad.xm2.msky130_fd_pr__nfet_01v8[id]
.save @m.xdut.xcore.xquad.xm3.msky130_fd_pr__nfet_01v8[id] @m.xdut.xcore.xquad.xm4.msky130_fd_pr__nfet_01v8[id]

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=10
tran 2p 60n 0 2p
let if_diff = v(ifp) - v(ifn)
let rf_diff = v(rfp) - v(rfn)
let sp = v(xdut.xcore.xgm.sp)
let sn = v(xdut.xcore.xgm.sn)
let dp = v(xdut.xcore.dp)
let dn = v(xdut.xcore.dn)
let tail_p = sp - @m.xdut.xcore.xgm.xm3.msky130_fd_pr__nfet_01v8[vdsat]
let tail_n = sn - @m.xdut.xcore.xgm.xm4.msky130_fd_pr__nfet_01v8[vdsat]
let gm_p = dp - sp - @m.xdut.xcore.xgm.xm1.msky130_fd_pr__nfet_01v8[vdsat]
let gm_n = dn - sn - @m.xdut.xcore.xgm.xm2.msky130_fd_pr__nfet_01v8[vdsat]
let quad_1 = v(ifp) - dp - @m.xdut.xcore.xquad.xm1.msky130_fd_pr__nfet_01v8[vdsat]
let quad_2 = v(ifn) - dp - @m.xdut.xcore.xquad.xm2.msky130_fd_pr__nfet_01v8[vdsat]
let quad_3 = v(ifn) - dn - @m.xdut.xcore.xquad.xm3.msky130_fd_pr__nfet_01v8[vdsat]
let quad_4 = v(ifp) - dn - @m.xdut.xcore.xquad.xm4.msky130_fd_pr__nfet_01v8[vdsat]
let id_p = @m.xdut.xcore.xgm.xm1.msky130_fd_pr__nfet_01v8[id]
let id_n = @m.xdut.xcore.xgm.xm2.msky130_fd_pr__nfet_01v8[id]
let id_1 = @m.xdut.xcore.xquad.xm1.msky130_fd_pr__nfet_01v8[id]
let id_2 = @m.xdut.xcore.xquad.xm2.msky130_fd_pr__nfet_01v8[id]
let id_3 = @m.xdut.xcore.xquad.xm3.msky130_fd_pr__nfet_01v8[id]
let id_4 = @m.xdut.xcore.xquad.xm4.msky130_fd_pr__nfet_01v8[id]
let if_cm = (v(ifp) + v(ifn))/2
linearize if_diff rf_diff if_cm tail_p tail_n gm_p gm_n quad_1 quad_2 quad_3 quad_4 id_p id_n id_1 id_2 id_3 id_4
wrdata headroom.txt if_diff rf_diff if_cm tail_p tail_n gm_p gm_n quad_1 quad_2 quad_3 quad_4 id_p id_n id_1 id_2 id_3 id_4
.endc
.end
