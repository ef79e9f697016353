stability: loop gains of iv_out and of test_level's pad and dump loops by middlebrook double injection
.include circuit/bias.spice
.include circuit/iv_out.spice
.include circuit/cdta.spice
.include circuit/test_mux.spice
.include circuit/test_level.spice
.include circuit/midlad.spice

.param x_level = {0.85*vdd}
.param z_level = {0.70*vdd}

vsup vdd 0 {vdd}
vsup_bias vdd_bias 0 {vdd}
vss vss 0 0

* bias block at code 7, pd low for the operating point and pulsed in the check transient to arm the start-up
iref vss iref 10u
rref iref vss 50Meg
vpd pd_src 0 pwl(0 0 0.1u 0 0.101u {vdd} 0.3u {vdd} 0.301u 0)
rpd pd_src pd 1k
xbias iref pd vdd_bias vdd_bias vdd_bias vss ig1 ig2 ig3 ig4 ig5 ig6 ig7 ii1 ii2 ii3 ii4 ii5 ii6 ii7 igo_bias iamp hold vdd_bias vss bias
vmgo igo_bias igo 0
.nodeset v(xbias.core_n)=0.7 v(xbias.core_p)=0.6

* last ladder node at its level through 1/(2g)
vz z_src 0 {iv_out_z_level*vdd}
rz z_src in 762

* iv_out taken apart at its output: the core, then the probe, then r_f as xrf in iv_out
xcore in sum drive igo iamp pd vdd vss iv_out_core
vprobe load drive dc 0 ac 0
iinject 0 drive dc 0 ac 0
xrf load sum vss sky130_fd_pr__res_high_po w=0.35 l=9.76

* adc sampling network, switch closed
vck ck 0 {vdd}
xtn load ck sample vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtp load vss sample vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcs sample vss sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5


* test level in a read of s4 at force low, with the unit, its mux, the six other muxes on the pad bus, dump and
* force lines, the top level's wire loads, and the tester holding tpad at vdd through 100 ohm. hold comes from the
* bias block, so the check transient restarts both loops as well.
vx x_src 0 {x_level}
vzl zl_src 0 {z_level}

* controller outputs and the tester
vactive active_src 0 {vdd}
ractive active_src active 1k
vlevel level_src 0 0
rlevel level_src level 1k
vsel sel_src 0 {vdd}
rsel sel_src sel4 1k
vsel_off sel_off_src 0 0
rsel_off sel_off_src sel_off 1k
vtp tpx 0 {vdd}
rtp tpad tpx 100

xunit p4 n4 z4 xp4 xn4 ig4 ii4 vdd vss cdta
xcl2 z4 vss sky130_fd_pr__cap_mim_m3_1 w={sqrt((ladder_scale*cl2_nom-cz_unit)/mim_ca)-mim_dw} l={sqrt((ladder_scale*cl2_nom-cz_unit)/mim_ca)-mim_dw}
xm4 xp4 xn4 p5 p3 z4 p4 n4 force dump pre pad_bus sel4 hold pd vdd vss test_mux

* x+ of s3 and x- of s5 into p4 at about 20 kohm each, and the next units' inputs behind the open series gates
rp4 p4 x_src 10k
rp5 p5 x_src 1k
rp3 p3 x_src 1k

* the other six states share parked nodes
rxp_rest xp_rest x_src 20k
rxn_rest xn_rest x_src 20k
rx_rest x_rest x_src 1k
rz_rest z_rest zl_src 10k
xm1 xp_rest xn_rest x_rest x_rest z_rest x_rest x_rest force dump pre pad_bus sel_off hold pd vdd vss test_mux
xm2 xp_rest xn_rest x_rest x_rest z_rest x_rest x_rest force dump pre pad_bus sel_off hold pd vdd vss test_mux
xm3 xp_rest xn_rest x_rest x_rest z_rest x_rest x_rest force dump pre pad_bus sel_off hold pd vdd vss test_mux
xm5 xp_rest xn_rest x_rest x_rest z_rest x_rest x_rest force dump pre pad_bus sel_off hold pd vdd vss test_mux
xm6 xp_rest xn_rest x_rest x_rest z_rest x_rest x_rest force dump pre pad_bus sel_off hold pd vdd vss test_mux
xm7 xp_rest xn_rest x_rest x_rest z_rest x_rest x_rest force dump pre pad_bus sel_off hold pd vdd vss test_mux

* test_level taken apart at its two amplifier outputs: the core, the amplifiers, then the probes
xlevel active level hold force dump pre pad_bus tpad xp_rest xp_rest xp_rest xp4 xp_rest xp_rest xp_rest
+ xn_rest xn_rest xn_rest xn4 xn_rest xn_rest xn_rest sel_off sel_off sel_off sel4 sel_off sel_off sel_off
+ xp_mid xn_mid ref bias_n pad_gate dump_gate vdd vss test_level_core
xamp_pad xp_mid ref pad_drive bias_n vdd vss test_amp
vprobe_pad pad_gate pad_drive dc 0 ac 0
iinject_pad 0 pad_drive dc 0 ac 0
xamp_dump xn_mid ref dump_drive bias_n vdd vss test_amp
vprobe_dump dump_gate dump_drive dc 0 ac 0
iinject_dump 0 dump_drive dc 0 ac 0

* wire loads of the top level
cw_p4 p4 vss 40f
cw_n4 n4 vss 20f
cw_x4 xp4 vss 20f
cw_y4 xn4 vss 20f
cw_z4 z4 vss 60f
cw_tpad tpad vss 200f
cw_pad_bus pad_bus vss 200f
cw_force force vss 150f
cw_pre pre vss 150f
cw_dump dump vss 150f

.control
set num_threads=1
* the operating point can fail gmin and source stepping, and its transient fallback must outlast the unit's
* 1.9 us reference node
optran 1 1 1 100n 40u 0
set failed = 0

* operating point
op
let igo_op = i(vmgo)
let load_op = v(load)
let tester_op = i(vtp)
let xp_op = v(xp4)
let xn_op = v(xn4)
let pad_gate_op = v(pad_gate)
let dump_gate_op = v(dump_gate)
set igo_op = "$&igo_op"
set load_op = "$&load_op"
set tester_op = "$&tester_op"
set xp_op = "$&xp_op"
set xn_op = "$&xn_op"
set pad_gate_op = "$&pad_gate_op"
set dump_gate_op = "$&dump_gate_op"

* voltage injection, then current injection, at each amplifier's output in turn, the other loops closed
alter @vprobe[acmag] = 1
ac dec 40 1k 10g
let tv = -v(drive)/v(load)
alter @vprobe[acmag] = 0
alter @iinject[acmag] = 1
ac dec 40 1k 10g
let ti = -(1 + i(vprobe))/i(vprobe)
let tv = ac1.tv
let loop = (tv*ti - 1)/(2 + tv + ti)
alter @iinject[acmag] = 0
alter @vprobe_pad[acmag] = 1
ac dec 40 1k 10g
let tv = -v(pad_drive)/v(pad_gate)
alter @vprobe_pad[acmag] = 0
alter @iinject_pad[acmag] = 1
ac dec 40 1k 10g
let ti = -(1 + i(vprobe_pad))/i(vprobe_pad)
let tv = ac3.tv
let loop = (tv*ti - 1)/(2 + tv + ti)
alter @iinject_pad[acmag] = 0
alter @vprobe_dump[acmag] = 1
ac dec 40 1k 10g
let tv = -v(dump_drive)/v(dump_gate)
alter @vprobe_dump[acmag] = 0
alter @iinject_dump[acmag] = 1
ac dec 40 1k 10g
let ti = -(1 + i(vprobe_dump))/i(vprobe_dump)
let tv = ac5.tv
let loop_dump = (tv*ti - 1)/(2 + tv + ti)
let loop_tia = ac2.loop
let loop_pad = ac4.loop
let f = real(frequency)
let n = length(f)

* first crossing of 0 db of each loop, interpolated on a log frequency scale
let margins = vector(3)*0
let unities = vector(3)*0
let dc_gains = vector(3)*0
let j = 0
foreach name tia pad dump
  let loop_db = db(loop_$name)
  let loop_deg = 180/pi*cph(loop_$name)
  let k = 1
  while k < n
    if loop_db[k] < 0
      break
    end
    let k = k + 1
  end
  if k >= n
    set failed = 1
    let k = n - 1
  end
  if loop_db[0] < 20
    set failed = 1
  end
  let fraction = loop_db[k-1]/(loop_db[k-1] - loop_db[k])
  let margins[j] = 180 + loop_deg[k-1] + fraction*(loop_deg[k] - loop_deg[k-1])
  let unities[j] = 1e-6*exp(log(f[k-1]) + fraction*(log(f[k]) - log(f[k-1])))
  let dc_gains[j] = loop_db[0]
  let j = j + 1
end
let pm_tia_deg = margins[0]
let pm_pad_deg = margins[1]
let pm_dump_deg = margins[2]
let pm_amp_min_deg = vecmin(margins)
let unity_mhz = unities[0]
let unity_pad_mhz = unities[1]
let unity_dump_mhz = unities[2]
let dc_loop_db = dc_gains[0]
let dc_pad_db = dc_gains[1]
let dc_dump_db = dc_gains[2]
set pm_tia_deg = "$&pm_tia_deg"
set pm_pad_deg = "$&pm_pad_deg"
set pm_dump_deg = "$&pm_dump_deg"
set pm_amp_min_deg = "$&pm_amp_min_deg"
set unity_mhz = "$&unity_mhz"
set unity_pad_mhz = "$&unity_pad_mhz"
set unity_dump_mhz = "$&unity_dump_mhz"
set dc_loop_db = "$&dc_loop_db"
set dc_pad_db = "$&dc_pad_db"
set dc_dump_db = "$&dc_dump_db"

* the operating point must be the one a transient reaches after the start-up and the release of hold
tran 2n 3u
linearize
let dt = time[1] - time[0]
let igo_tran = mean(i(vmgo)[2.8u/dt,3u/dt])
let load_tran = mean(v(load)[2.8u/dt,3u/dt])
let tester_tran = mean(i(vtp)[2.8u/dt,3u/dt])
let xp_tran = mean(v(xp4)[2.8u/dt,3u/dt])
let xn_tran = mean(v(xn4)[2.8u/dt,3u/dt])
let pad_gate_tran = mean(v(pad_gate)[2.8u/dt,3u/dt])
let dump_gate_tran = mean(v(dump_gate)[2.8u/dt,3u/dt])
if abs(igo_tran/$igo_op - 1) gt 0.01
  set failed = 1
end
if abs(load_tran - $load_op) gt 0.01
  set failed = 1
end
if abs(tester_tran/$tester_op - 1) gt 0.01
  set failed = 1
end
if abs(xp_tran - $xp_op) gt 0.005
  set failed = 1
end
if abs(xn_tran - $xn_op) gt 0.005
  set failed = 1
end
if abs(pad_gate_tran - $pad_gate_op) gt 0.02
  set failed = 1
end
if abs(dump_gate_tran - $dump_gate_op) gt 0.02
  set failed = 1
end
echo "operating point check: igo $igo_op against $&igo_tran, output $load_op against $&load_tran"
echo "operating point check: tester $tester_op against $&tester_tran, x+ $xp_op against $&xp_tran, x- $xn_op against $&xn_tran"
echo "operating point check: pad gate $pad_gate_op against $&pad_gate_tran, dump gate $dump_gate_op against $&dump_gate_tran"

if $failed = 0
  echo "pm_tia_deg = $pm_tia_deg"
  echo "pm_pad_deg = $pm_pad_deg"
  echo "pm_dump_deg = $pm_dump_deg"
  echo "pm_amp_min_deg = $pm_amp_min_deg"
  echo "unity_mhz = $unity_mhz"
  echo "unity_pad_mhz = $unity_pad_mhz"
  echo "unity_dump_mhz = $unity_dump_mhz"
  echo "dc_loop_db = $dc_loop_db"
  echo "dc_pad_db = $dc_pad_db"
  echo "dc_dump_db = $dc_dump_db"
else
  echo "stability testbench: no crossing, too little loop gain, or an operating point the transient does not confirm"
  echo "pm_tia_deg $pm_tia_deg, pm_pad_deg $pm_pad_deg, pm_dump_deg $pm_dump_deg"
end
.endc
.end
