wake_sequencer RTL in d_cosim with Icarus, kit buffers on every pin

* Supply
vdd vdd 0 {vdd}

* Clock and power-down
* Rising CLK edges at 5 + 25k ns. PD falls 2 ns after the edge at 105 ns, the
* worst phase for the wake, and is raised again after READY and once mid-wake.
vclk clk_source 0 pulse(0 {vdd} 5n 300p 300p 12.2n 25n)
vpd pd_source 0 pwl(0 {vdd} 107n {vdd} 107.3n 0 650n 0 650.3n {vdd}
+ 757n {vdd} 757.3n 0 1000n 0 1000.3n {vdd})
xclk_buffer clk_source 0 0 vdd vdd clk sky130_fd_sc_hd__buf_2
xpd_buffer pd_source 0 0 vdd vdd pd sky130_fd_sc_hd__buf_2

* Digital side
* The RTL has no delays of its own. The d_cosim delay stands for the clock to Q
* of the gate-level netlist at tt (0.4 ns), and the bridges add next to nothing.
aclock_bridge [clk pd] [clk_digital pd_digital] to_digital
.model to_digital adc_bridge(in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=1p fall_delay=1p)

asequencer [clk_digital pd_digital]
+ [bias_digital lo_digital if_digital ready_digital] wake_sequencer
.model wake_sequencer d_cosim simulation="ivlng"
+ sim_args=["$ROOT/build/seq/wake_sequencer.vvp"] delay=0.4n

* Flip-flop output edges into a buf_4 input, about 150 ps at tt
aenable_bridge [bias_digital lo_digital if_digital ready_digital]
+ [bias_en lo_en if_en ready] to_analog
.model to_analog dac_bridge(out_low=0 out_high={vdd} out_undef={0.5*vdd}
+ input_load=1f t_rise=150p t_fall=150p)

* Enable drivers
* Each buf_4 will drive an analog enable. A 50 fF MIM stands in for that load.
xbias_driver bias_en 0 0 vdd vdd bias_enable sky130_fd_sc_hd__buf_4
xlo_driver lo_en 0 0 vdd vdd lo_enable sky130_fd_sc_hd__buf_4
xif_driver if_en 0 0 vdd vdd if_enable sky130_fd_sc_hd__buf_4
xready_driver ready 0 0 vdd vdd ready_out sky130_fd_sc_hd__buf_4
xbias_load bias_enable 0 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xlo_load lo_enable 0 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xif_load if_enable 0 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xready_load ready_out 0 sky130_fd_pr__cap_mim_m3_1 w=5 l=5

.control
set num_threads=1
save vdd clk pd bias_enable lo_enable if_enable ready_out
tran 50p 1100n

* Crossings
* A failed measure keeps its old value, so each starts at zero and a figure is
* printed only when every crossing it needs was found.
let half = 0.5*v(vdd)[0]
let t_pd = 0
let t_edge = 0
let t_bias = 0
let t_lo = 0
let t_if = 0
let t_ready = 0
let t_pd_rise = 0
let t_ready_fall = 0
let t_pd_mid = 0
let t_lo_fall = 0
meas tran t_pd when v(pd)=$&half fall=1
meas tran t_edge when v(clk)=$&half rise=1 from=t_pd
meas tran t_bias when v(bias_enable)=$&half rise=1
meas tran t_lo when v(lo_enable)=$&half rise=1
meas tran t_if when v(if_enable)=$&half rise=1
meas tran t_ready when v(ready_out)=$&half rise=1
meas tran t_pd_rise when v(pd)=$&half rise=1
meas tran t_ready_fall when v(ready_out)=$&half fall=1
meas tran t_pd_mid when v(pd)=$&half rise=2
meas tran t_lo_fall when v(lo_enable)=$&half fall=2

* Every enable low before the first release and after the mid-wake clear
let low = 0.1*v(vdd)[0]
let start_bias = 10
let start_ready = 10
let late_bias = 10
let late_ready = 10
meas tran start_bias max v(bias_enable) from=1n to=100n
meas tran start_ready max v(ready_out) from=1n to=100n
meas tran late_bias max v(bias_enable) from=1005n to=1100n
meas tran late_ready max v(ready_out) from=1005n to=1100n

let failures = 0
if t_pd > 0 & t_edge > 0
  let first_edge_ns = (t_edge - t_pd)/1n
  print first_edge_ns
else
  let failures = failures + 1
end
if t_pd > 0 & t_bias > 0
  let bias_en_ns = (t_bias - t_pd)/1n
  print bias_en_ns
else
  let failures = failures + 1
end
if t_pd > 0 & t_lo > 0
  let lo_en_ns = (t_lo - t_pd)/1n
  print lo_en_ns
else
  let failures = failures + 1
end
if t_pd > 0 & t_if > 0
  let if_en_ns = (t_if - t_pd)/1n
  print if_en_ns
else
  let failures = failures + 1
end
if t_pd > 0 & t_ready > 0
  let ready_ns = (t_ready - t_pd)/1n
  print ready_ns
else
  let failures = failures + 1
end
if t_pd_rise > 0 & t_ready_fall > t_pd_rise
  let clear_ns = (t_ready_fall - t_pd_rise)/1n
  print clear_ns
else
  let failures = failures + 1
end
if t_pd_mid > 0 & t_lo_fall > t_pd_mid
  let mid_wake_clear_ns = (t_lo_fall - t_pd_mid)/1n
  print mid_wake_clear_ns
else
  let failures = failures + 1
end
if start_bias > low | start_ready > low | late_bias > low | late_ready > low
  let failures = failures + 1
end
print failures
.endc
.end
