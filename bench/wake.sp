wake-up of the whole circuit with its sequencer
* PD falls 2 ns after a clock edge, the slowest phase. The sequencer runs as RTL in Icarus through
* d_cosim, and kit buffers drive the macro's enables. RF 2.45 GHz at -30 dBm and LO 2.2 GHz at
* -5 dBm run throughout. scripts/wake_post.tcl compares the gain over the 40 ns ending 500 ns after
* the release with the gain over 760 to 800 ns, and reads the quad gates' common mode from LO_EN on.

.param rf_dbm=-30 lo_dbm=-5
.param rf_emf={sqrt(0.4*pwr(10, rf_dbm/10))}
.param lo_emf={sqrt(0.4*pwr(10, lo_dbm/10))}

vdd vdd 0 {vdd}
iref vdd iref 50u

* clock and power-down from outside drivers on their own supply
vext vext 0 {vdd}
vclk clk_s 0 pulse(0 {vdd} 5n 300p 300p 12.2n 25n)
vpd pd_s 0 pwl(0 {vdd} 57n {vdd} 57.3n 0)
xclkdrv clk_s 0 0 vext vext clk sky130_fd_sc_hd__buf_2
xpddrv pd_s 0 0 vext vext pd sky130_fd_sc_hd__buf_2

* sequencer RTL; its delay is the gate-level clock-to-output at tt
abridge_in [clk pd] [clk_d pd_d] to_digital
.model to_digital adc_bridge(in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=1p fall_delay=1p)
asequencer [clk_d pd_d] [bias_d lo_d if_d ready_d] wake_sequencer
.model wake_sequencer d_cosim simulation="ivlng" sim_args=["$ROOT/build/seq/wake_sequencer.vvp"] delay=0.4n
abridge_out [bias_d lo_d if_d ready_d] [bias_q lo_q if_q ready_q] to_analog
.model to_analog dac_bridge(out_low=0 out_high={vdd} out_undef={0.5*vdd} input_load=1f t_rise=150p t_fall=150p)

* the sequencer's output buffers, on the macro supply
xbiasdrv bias_q 0 0 vdd vdd bias_en sky130_fd_sc_hd__buf_4
xlodrv lo_q 0 0 vdd vdd lo_en sky130_fd_sc_hd__buf_4
xifdrv if_q 0 0 vdd vdd if_en sky130_fd_sc_hd__buf_4
xreadydrv ready_q 0 0 vdd vdd ready sky130_fd_sc_hd__buf_2
cready ready 0 50f

vrf rf_s 0 dc 0 sin(0 {rf_emf} 2.45g)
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

.save v(ifp) v(ifn) v(rfp) v(rfn) v(pd) v(if_en) v(ready)
.save v(lo_en) v(bias_en) v(xdut.lop_i) v(xdut.lon_i)
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=10
tran 5p 860n 40n 5p
linearize v(ifp) v(ifn) v(rfp) v(rfn) v(pd) v(bias_en) v(lo_en) v(if_en) v(ready) v(xdut.lop_i) v(xdut.lon_i)
wrdata wake.txt v(ifp) v(ifn) v(rfp) v(rfn) v(pd) v(bias_en) v(lo_en) v(if_en) v(ready) v(xdut.lop_i) v(xdut.lon_i)
.endc
.end
