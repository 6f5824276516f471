macro power-down supply current with the LO and clock running
* The drawn macro: the analog level and the routed sequencer, with PD high. The LO runs at -5 dBm and
* the 40 MHz clock toggles at the CLK pin. IREF comes from its own supply, so the macro supply carries
* only the macro's own current.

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
xreadyload ready 0 0 vext vext ready_b sky130_fd_sc_hd__inv_1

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

xdut vdd 0 rfp rfn lop lon ifp ifn iref pd clk ready erdgilbertmixer

rload ifp ifn 2k
cload ifp ifn 0.25p

.save i(vdd) v(xdut.bias_en) v(xdut.lo_en) v(xdut.if_en) v(ready)
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=10
tran 5p 200n 90n 5p
linearize i(vdd) v(xdut.bias_en) v(xdut.lo_en) v(xdut.if_en) v(ready)
wrdata powerdown.txt i(vdd) v(xdut.bias_en) v(xdut.lo_en) v(xdut.if_en) v(ready)
.endc
.end
