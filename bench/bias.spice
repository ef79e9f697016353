bias testbench: trim steps, temperature drift, supply current and hold
.include circuit/bias.spice

vsup vdd 0 {vdd}
vss vss 0 0

* reference current with its source impedance, clamped below the supply once pd opens the pin
iref vss iref_src 10u
rref iref_src vss 50Meg
vclamp clamp 0 {vdd-0.9}
xclamp iref_src iref_src clamp vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
rpin iref_src iref 100

* pd high to 1 us, code 7 to 5 us with a gm probe from 3 us, then codes 0 to 15 a microsecond each
vpd pd_src 0 pwl(0 {vdd} 1u {vdd} 1.001u 0)
rpd pd_src pd 1k
vt0 t0_src 0 pwl(0 {vdd} 5u {vdd} 5.001u 0 6u 0 6.001u {vdd} 7u {vdd} 7.001u 0 8u 0 8.001u {vdd} 9u {vdd} 9.001u 0 10u 0 10.001u {vdd} 11u {vdd} 11.001u 0 12u 0 12.001u {vdd} 13u {vdd} 13.001u 0 14u 0 14.001u {vdd} 15u {vdd} 15.001u 0 16u 0 16.001u {vdd} 17u {vdd} 17.001u 0 18u 0 18.001u {vdd} 19u {vdd} 19.001u 0 20u 0 20.001u {vdd})
vt1 t1_src 0 pwl(0 {vdd} 5u {vdd} 5.001u 0 7u 0 7.001u {vdd} 9u {vdd} 9.001u 0 11u 0 11.001u {vdd} 13u {vdd} 13.001u 0 15u 0 15.001u {vdd} 17u {vdd} 17.001u 0 19u 0 19.001u {vdd})
vt2 t2_src 0 pwl(0 {vdd} 5u {vdd} 5.001u 0 9u 0 9.001u {vdd} 13u {vdd} 13.001u 0 17u 0 17.001u {vdd})
vt3 t3_src 0 pwl(0 0 13u 0 13.001u {vdd})
rt0 t0_src trim0 1k
rt1 t1_src trim1 1k
rt2 t2_src trim2 1k
rt3 t3_src trim3 1k

xdut iref pd trim0 trim1 trim2 trim3 ig1 ig2 ig3 ig4 ig5 ig6 ig7 ii1 ii2 ii3 ii4 ii5 ii6 ii7 igo iamp hold vdd vss bias
* the hold gates of seven muxes and the test level
chold hold vss 300f

* loads: nfet diodes as in the cdta and iv_out inputs
vmg1 ig1 dg1 0
xlg1 dg1 dg1 vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
vmg2 ig2 dg2 0
xlg2 dg2 dg2 vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
vmg3 ig3 dg3 0
xlg3 dg3 dg3 vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
vmg4 ig4 dg4 0
xlg4 dg4 dg4 vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
vmg5 ig5 dg5 0
xlg5 dg5 dg5 vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
vmg6 ig6 dg6 0
xlg6 dg6 dg6 vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
vmg7 ig7 dg7 0
xlg7 dg7 dg7 vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
vmi1 ii1 di1 0
xli1 di1 di1 vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
vmi2 ii2 di2 0
xli2 di2 di2 vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
vmi3 ii3 di3 0
xli3 di3 di3 vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
vmi4 ii4 di4 0
xli4 di4 di4 vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
vmi5 ii5 di5 0
xli5 di5 di5 vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
vmi6 ii6 di6 0
xli6 di6 di6 vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
vmi7 ii7 di7 0
xli7 di7 di7 vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
vmgo igo dgo 0
xlgo dgo dgo vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
vmam iamp dam 0
xlam dam dam vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* gm probe on the ig1 load: 10 % of ig taken out, then put in
iprobe dg1 vss pwl(0 0 3u 0 3.001u 5u 3.9u 5u 3.901u -5u 4.8u -5u 4.801u 0)

.csparam supply={vdd}

.control
set num_threads=1
option reltol=1e-5
set failed = 0
tran 4n 21u
linearize
let dt = time[1] - time[0]
let outputs = i(vmg1)+i(vmg2)+i(vmg3)+i(vmg4)+i(vmg5)+i(vmg6)+i(vmg7)+i(vmi1)+i(vmi2)+i(vmi3)+i(vmi4)+i(vmi5)+i(vmi6)+i(vmi7)+i(vmgo)+i(vmam)
let own = -i(vsup) - outputs
let supply_current = -i(vsup)
let ig = i(vmg1)
let igo = i(vmgo)
let ii = i(vmi1)

* supply current with pd high, own current and outputs at code 7
let pd_idd_ua = 1e6*mean(supply_current[0.8u/dt,1u/dt])
let idd_ua = 1e6*mean(own[2.8u/dt,3u/dt])
let ig7 = mean(ig[2.8u/dt,3u/dt])
let ig_ua = 1e6*ig7
let igo_ua = 1e6*mean(igo[2.8u/dt,3u/dt])
let ii_ua = 1e6*mean(ii[2.8u/dt,3u/dt])

* hold falling and ig within 1 % after pd falls at 1 us, hold 0.2 us after ig
let start = 1.0005u/dt
let k = start
let stop = 3u/dt
while k < stop
  if v(hold)[k] < supply/2
    break
  end
  let k = k + 1
end
if k >= stop
  set failed = 1
end
let hold_delay_us = 1e6*(k - start)*dt
let k = stop
while k > start
  if abs(ig[k]/ig7 - 1) > 0.01
    break
  end
  let k = k - 1
end
let settle_us = 1e6*(k - start)*dt
let hold_margin_us = hold_delay_us - settle_us

* trim codes, code k held from 5 + k us
let ratio = vector(16)
let k = 0
while k < 16
  let from = (5.8u + k*1u)/dt
  let to = (6u + k*1u)/dt
  let ratio[k] = mean(ig[from,to])
  let k = k + 1
end
let ratio = ratio/ratio[7]
let step_min = 100
let step_max = 0
let k = 0
echo "trim table: code, ig over ig at code 7, g step to the next code in percent"
while k < 16
  let r = ratio[k]
  if k < 15
    let step = 100*(sqrt(ratio[k+1]/ratio[k]) - 1)
    if step < step_min
      let step_min = step
    end
    if step > step_max
      let step_max = step
    end
    echo "  $&k $&r $&step"
  else
    echo "  $&k $&r"
  end
  let k = k + 1
end
let g_step_min_pct = step_min
let g_step_max_pct = step_max
let ig_ratio_0 = ratio[0]
let ig_ratio_15 = ratio[15]
set ig_ua = "$&ig_ua"
set igo_ua = "$&igo_ua"
set ii_ua = "$&ii_ua"
set ig_ratio_0 = "$&ig_ratio_0"
set ig_ratio_15 = "$&ig_ratio_15"
set g_step_min_pct = "$&g_step_min_pct"
set g_step_max_pct = "$&g_step_max_pct"
set idd_ua = "$&idd_ua"
set pd_idd_ua = "$&pd_idd_ua"
set hold_delay_us = "$&hold_delay_us"
set settle_us = "$&settle_us"
set hold_margin_us = "$&hold_margin_us"

* ig and the gm of its load at 27, 0 and 85 c, the gm from 90 % and 110 % of ig
foreach celsius 27 0 85
  option temp=$celsius
  tran 4n 4.8u
  linearize
  let dt = time[1] - time[0]
  let ig = i(vmg1)
  let load = v(dg1)
  let igt = mean(ig[2.8u/dt,3u/dt])
  let vlow = mean(load[3.7u/dt,3.9u/dt])
  let vhigh = mean(load[4.6u/dt,4.8u/dt])
  let gm = 10u/(vhigh - vlow)
  set ig_$celsius = "$&igt"
  set gm_$celsius = "$&gm"
end
echo "ig at 27, 0 and 85 c: $ig_27 $ig_0 $ig_85"
echo "load gm at 27, 0 and 85 c: $gm_27 $gm_0 $gm_85"
let ig_drift_cold_pct = 100*($ig_0/$ig_27 - 1)
let ig_drift_hot_pct = 100*($ig_85/$ig_27 - 1)
let g_drift_cold_pct = 100*($gm_0/$gm_27 - 1)
let g_drift_hot_pct = 100*($gm_85/$gm_27 - 1)

if $failed = 0
  echo "ig_ua = $ig_ua"
  echo "igo_ua = $igo_ua"
  echo "ii_ua = $ii_ua"
  echo "ig_ratio_0 = $ig_ratio_0"
  echo "ig_ratio_15 = $ig_ratio_15"
  echo "g_step_min_pct = $g_step_min_pct"
  echo "g_step_max_pct = $g_step_max_pct"
  echo "idd_ua = $idd_ua"
  echo "pd_idd_ua = $pd_idd_ua"
  echo "hold_delay_us = $hold_delay_us"
  echo "settle_us = $settle_us"
  echo "hold_margin_us = $hold_margin_us"
  echo "ig_drift_cold_pct = $&ig_drift_cold_pct"
  echo "ig_drift_hot_pct = $&ig_drift_hot_pct"
  echo "g_drift_cold_pct = $&g_drift_cold_pct"
  echo "g_drift_hot_pct = $&g_drift_hot_pct"
else
  echo "bias testbench: hold never fell"
end
.endc
.end
