power-down supply current with the LO and clock running
* The gate-level sequencer (kit cells from Yosys) holds every enable low while PD is high. The LO
* runs at -5 dBm and the 40 MHz clock toggles at the pin. IREF comes from its own supply, so the
* macro supply carries only the mixer's and the sequencer's own current.

.include $ROOT/build/seq/wake_sequencer.spice
.option reltol=1e-5 abstol=1e-15

.param lo_dbm=-5
.param lo_emf={sqrt(0.4*pwr(10, lo_dbm/10))}

vdd vdd 0 {vdd}
viref viref 0 {vdd}
iref viref iref 50u

* outside drivers on their own supply
vext vext 0 {vdd}
vclk clk_s 0 pulse(0 {vdd} 5n 300p 300p 12.2n 25n)
vpd pd_s 0 {vdd}
xclkdrv clk_s 0 0 vext vext clk sky130_fd_sc_hd__buf_2
xpddrv pd_s 0 0 vext vext pd sky130_fd_sc_hd__buf_2

xsequencer clk pd bias_q lo_q if_q ready vdd 0 wake_sequencer
xbiasdrv bias_q 0 0 vdd vdd bias_en sky130_fd_sc_hd__buf_4
xlodrv lo_q 0 0 vdd vdd lo_en sky130_fd_sc_hd__buf_4
xifdrv if_q 0 0 vdd vdd if_en sky130_fd_sc_hd__buf_4
cready ready 0 50f

* RF port terminated by the source, no tone
rrf rf_a 0 50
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

.save i(vdd) v(bias_en) v(lo_en) v(if_en)
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=10
tran 5p 200n 90n 5p
linearize i(vdd) v(bias_en) v(lo_en) v(if_en)
wrdata powerdown.txt i(vdd) v(bias_en) v(lo_en) v(if_en)
.endc
.end
