lo_limiter testbench, 2.2 GHz LO at -5 dBm into the switching quad gates

.param lo_freq = 2.2e9
.param lo_emf = 0.356
.param quad_width = 45
.param quad_fingers = 9
.param power_down = 0

* supply of the limiter alone
vsupply vdd 0 {vdd}

* ideal balun, 50 ohm differential source
vlo_p lo_emf_p 0 sin(0 {lo_emf/2} {lo_freq})
vlo_n lo_emf_n 0 sin(0 {-lo_emf/2} {lo_freq})
rsource_p lo_emf_p lop 25
rsource_n lo_emf_n lon 25

* VBL from one bias unit, pulled to VSS in power-down
ireference vdd_bench vbl {50u*(1-power_down)}
vbench vdd_bench 0 {vdd}
xunit vbl vbl 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0.058 nrs=0.058
xpulldown vbl pd_gate 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29
vpd pd_gate 0 {vdd*power_down}

* VLOCM from the replica, about 2 kohm
vlocm_source vlocm_replica 0 {1.35*(1-power_down)}
rlocm vlocm_replica vlocm 2k

* EN rises at 5 ns with the edge of a small inverter
ven en_drive 0 pwl(0 0 5n 0 5.1n {vdd*(1-power_down)})
ren en_drive en 2k

xlimiter lop lon lop_i lon_i vbl vlocm en vdd 0 lo_limiter

* quad gates, drains held at 0.9 V, gm tails of 2 mA on the sources
.param quad_ad = {int((quad_fingers+1)/2)*quad_width/quad_fingers*0.29}
.param quad_as = {int((quad_fingers+2)/2)*quad_width/quad_fingers*0.29}
.param quad_pd = {2*int((quad_fingers+1)/2)*(quad_width/quad_fingers+0.29)}
.param quad_ps = {2*int((quad_fingers+2)/2)*(quad_width/quad_fingers+0.29)}
xquad1 ifp lop_i dp 0 sky130_fd_pr__nfet_01v8 L=0.15 W={quad_width} nf={quad_fingers}
+ ad={quad_ad} as={quad_as} pd={quad_pd} ps={quad_ps} nrd={0.29/quad_width} nrs={0.29/quad_width}
xquad2 ifn lon_i dp 0 sky130_fd_pr__nfet_01v8 L=0.15 W={quad_width} nf={quad_fingers}
+ ad={quad_ad} as={quad_as} pd={quad_pd} ps={quad_ps} nrd={0.29/quad_width} nrs={0.29/quad_width}
xquad3 ifn lop_i dn 0 sky130_fd_pr__nfet_01v8 L=0.15 W={quad_width} nf={quad_fingers}
+ ad={quad_ad} as={quad_as} pd={quad_pd} ps={quad_ps} nrd={0.29/quad_width} nrs={0.29/quad_width}
xquad4 ifp lon_i dn 0 sky130_fd_pr__nfet_01v8 L=0.15 W={quad_width} nf={quad_fingers}
+ ad={quad_ad} as={quad_as} pd={quad_pd} ps={quad_ps} nrd={0.29/quad_width} nrs={0.29/quad_width}
vif_p ifp 0 0.9
vif_n ifn 0 0.9
itail_p dp 0 {2m*(1-power_down)}
itail_n dn 0 {2m*(1-power_down)}
cwire_p lop_i 0 20f
cwire_n lon_i 0 20f

.control
set num_threads=1
save lop_i lon_i en vdd vsupply#branch
let period = 1/2.2e9
let failed = 0

* enabled, EN rising at 5 ns
tran 1p 120n 0 2p
let lo_diff = v(lop_i) - v(lon_i)
let swing = -1
let supply = 1
let en_time = -1
let en_half = v(vdd)[0]/2
meas tran swing pp lo_diff from=100n to=120n
meas tran supply avg vsupply#branch from=100n to=120n
meas tran en_time when v(en)=$&en_half rise=1
if swing < 0
  echo error: lo amplitude measure failed
  let failed = 1
else
  let amplitude = swing/2
  echo "lo_amplitude_v = $&amplitude"
end
if supply > 0.5
  echo error: supply current measure failed
  let failed = 1
else
  let current_ma = -1000*supply
  echo "limiter_current_ma = $&current_ma"
end

* wake: end of the last period below 90 % of the final swing,
* settle: end of the last period more than 10 % off it
if en_time < 0
  echo error: EN edge not found
  let failed = 1
else
  let wake_end = en_time
  let settle_end = en_time
  let start = en_time
  while start < 100n
    let stop = start + period
    let window = -1
    meas tran window pp lo_diff from=$&start to=$&stop
    if window < 0
      echo error: wake window measure failed
      let failed = 1
      break
    end
    if window < 0.9*swing
      let wake_end = stop
    end
    if abs(window - swing) > 0.1*swing
      let settle_end = stop
    end
    let start = stop
  end
  if failed = 0
    let wake_ns = 1e9*(wake_end - en_time)
    let settle_ns = 1e9*(settle_end - en_time)
    echo "limiter_wake_ns = $&wake_ns"
    echo "limiter_settle_ns = $&settle_ns"
  end
end

* power-down: EN low, VBL and VLOCM at VSS, LO running
* A failed measure leaves its sentinel of 1 A, far from any real current.
alterparam power_down = 1
reset
tran 1p 60n 0 2p
let leakage = 1
meas tran leakage avg vsupply#branch from=20n to=60n
if leakage > 0.5
  echo error: power-down current measure failed
  let failed = 1
else
  let off_na = -1e9*leakage
  echo "limiter_off_na = $&off_na"
end
.endc

.end
