lo_limiter testbench, 2.2 GHz LO at -5 dBm into the quad gates of the Gilbert core

.param lo_freq = 2.2e9
.param lo_emf = 0.356
.param power_down = 0

* the limiter on a supply of its own, so that its current is read alone
vsupply vdd 0 {vdd}
vcore vdd_core 0 {vdd}
iref vdd_core iref 50u

* ideal balun, 50 ohm differential source
vlo_p lo_emf_p 0 sin(0 {lo_emf/2} {lo_freq})
vlo_n lo_emf_n 0 sin(0 {-lo_emf/2} {lo_freq})
rsource_p lo_emf_p lop 25
rsource_n lo_emf_n lon 25

* bias block, enabled throughout, or parked with the core in power-down
vbias_on bias_on 0 {vdd*(1-power_down)}
vbias_off bias_off 0 {vdd*power_down}
xbias iref bias_on bias_off vbt vbp vbl vbn vrfcm vlocm vref vdd_core 0 bias_mirror

* EN rises and EN_B falls at 5 ns with the edges of small inverters
ven en_drive 0 pwl(0 0 5n 0 5.1n {vdd*(1-power_down)})
ren en_drive en 2k
ven_b en_b_drive 0 pwl(0 {vdd} 5n {vdd} 5.1n {vdd*power_down})
ren_b en_b_drive en_b 2k

xlimiter lop lon lop_i lon_i lop_o lon_o vbl vlocm en en_b vdd 0 lo_limiter
xwiring lop_i lon_i 0 lo_wiring

* next stage: the core, RF source idle, IF clamp open, IF load
xcore rfp rfn lop_i lon_i ifp ifn vbt vbp vbn vref vcmfb vcmfb clamp clamp_b bias_on bias_off
+ vdd_core 0 mixer_core
vclamp clamp 0 {vdd*power_down}
vclamp_b clamp_b 0 {vdd*(1-power_down)}
xrbias_p vrfcm rfp 0 sky130_fd_pr__res_high_po_0p35 L=9
xrbias_n vrfcm rfn 0 sky130_fd_pr__res_high_po_0p35 L=9
rrf rf_a 0 50
lrf_a rf_a 0 200n
lrf_b rfp rfn 200n
krf lrf_a lrf_b 0.99999
rload ifp ifn 2k
cload ifp ifn 0.25p

* the RF wiring that the analog level's extraction adds to the core's
cwire_rfp rfp 0 18f
cwire_rfn rfn 0 18f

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

* power-down: EN low, bias block and core parked, LO running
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

* LO wiring from the limiter to the quad gates, estimated for this bench, which runs the limiter and
* the core as leaves; the benches on mixer_analog run its extraction, where these lines are drawn.
* The limiter sits directly south of the core on the same axis, so each line runs about 45 um of met4
* from its MIM top plate at x = -24 or +24 up to the core's LO trunk, mostly over the core's met1 and
* met2 (about 0.1 fF/um, so some 5 fF). The 12 fF of an earlier floorplan, with the limiter beside
* the core, is kept as margin.
.subckt lo_wiring LOP_I LON_I VSS
cwirep LOP_I VSS 12f
cwiren LON_I VSS 12f

* The lines are 48 um apart, and 1 fF bounds what they couple through the core's wiring
cwirepn LOP_I LON_I 1f
.ends lo_wiring

.end
