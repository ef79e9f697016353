test_mux and test_level at one corner
* both blocks and the subcircuits inside test_level come from signoff's cell netlist; a second copy of
* test_level_core from an include here would be ignored and leave its parameters undefined

.param z_level = {0.70 * vdd}
.param x_level = {0.85 * vdd}

vsupply vdd 0 {vdd}
vlevel_supply vdd_level 0 {vdd}

* controls through 1 kohm with 1 ns edges: normal, power-down, hold, normal, force low, force high, normal
vhold hold_source 0 pwl(0 0 1.5u 0 1.501u {vdd} 3.5u {vdd} 3.501u 0)
rhold hold_source hold 1k
vpd pd_source 0 pwl(0 0 1.5u 0 1.501u {vdd} 2.5u {vdd} 2.501u 0)
rpd pd_source pd 1k
vactive active_source 0 pwl(0 0 4u 0 4.001u {vdd} 8u {vdd} 8.001u 0)
ractive active_source active 1k
rsel active_source sel 1k
vlevel level_source 0 pwl(0 0 6u 0 6.001u {vdd})
rlevel level_source level 1k
voff off 0 0
rsel_off off sel_off 1k

* tester on the pad, held at the supply above the regulated pad bus
vtpad tpad_source 0 {vdd}
rtpad tpad_source tpad 100

* sense switches of states 4 and 5 follow sel, the others stay open
xlevel active level hold force dump pre pad tpad xp1 xp1 xp1 xp4 xp5 xp1 xp1 xn1 xn1 xn1 xn4 xn5 xn1 xn1
+ sel_off sel_off sel_off sel sel sel_off sel_off vdd_level 0 test_level

* series gates: x current into xp and xn, xpl and xnl at the next p input behind 100 ohm
ixp 0 xp1 dc 0
ixn 0 xn1 dc 0
* the sweeps below move xpl and xnl from 0.1 V under the x level to 0.1 V over it
vxpl xpl_source xpl_base 0
vxpl_base xpl_base 0 {x_level - 0.1}
rxpl xpl_source xpl1 100
vxnl xnl_source xnl_base 0
vxnl_base xnl_base 0 {x_level - 0.1}
rxnl xnl_source xnl1 100
vz_rest z_rest 0 {z_level}
rz1 z1 z_rest 1.5meg
* the unit's own inputs behind 100 ohm, 0.1 V over the x level, for the leakage of the open hold gates
vp1 p1_source 0 {x_level + 0.1}
rp1 p1_source p1 100
vn1 n1_source 0 {x_level + 0.1}
rn1 n1_source n1 100
xseries xp1 xn1 xpl1 xnl1 z1 p1 n1 force dump pre pad sel_off hold pd vdd 0 test_mux

* hold gates, x current into xp and xn with the own inputs held at the x level
ixph 0 xph dc 0
ixnh 0 xnh dc 0
vph ph 0 {x_level}
vnh nh 0 {x_level}
vplh xplh 0 {x_level}
vnlh xnlh 0 {x_level}
rzh zh z_rest 1.5meg
xheld xph xnh xplh xnlh zh ph nh force dump pre pad sel_off vdd off vdd 0 test_mux

* capacitance in normal operation: xp and xpl moved together, so the gate's own channel is not counted
vxp2 xp2 0 dc {x_level} ac 1
vxpl2 xpl2 0 dc {x_level} ac 1
vxn2 xn2 0 dc {x_level}
vxnl2 xnl2 0 dc {x_level}
vz2 z2 0 dc {z_level} ac 1
vp2 p2 0 {x_level}
vn2 n2 0 {x_level}
xcap xp2 xn2 xpl2 xnl2 z2 p2 n2 force dump pre pad sel_off off off vdd 0 test_mux

* leakage into z at the bottom of its swing, normal operation
vz3 z3 0 {z_level - 0.33}
vxp3 xp3 0 {x_level}
vxn3 xn3 0 {x_level}
xleak xp3 xn3 xp3 xn3 z3 xn3 xp3 force dump pre pad sel_off off off vdd 0 test_mux

* two selected states, one with 3 uA of stray current into z, on 25 pF and the cdta's 1.5 Mohm
* xpl4 sits 0.1 V off the pad for the leakage of the open series gate
vxpl4 xpl4 0 {x_level + 0.1}
vxnl4 xnl4 0 {x_level}
iz4 0 z4 pwl(0 0 4u 0 4.001u 3u 8u 3u 8.001u 0)
rz4 z4 z_rest 1.5meg
xcz4 z4 0 sky130_fd_pr__cap_mim_m3_1 w=110 l=110
vp4 p4 0 {x_level}
vn4 n4 0 {x_level}
xstray xp4 xn4 xpl4 xnl4 z4 p4 n4 force dump pre pad sel hold pd vdd 0 test_mux
vxpl5 xpl5 0 {x_level}
vxnl5 xnl5 0 {x_level}
rz5 z5 z_rest 1.5meg
xcz5 z5 0 sky130_fd_pr__cap_mim_m3_1 w=110 l=110
vp5 p5 0 {x_level}
vn5 n5 0 {x_level}
xclean xp5 xn5 xpl5 xnl5 z5 p5 n5 force dump pre pad sel hold pd vdd 0 test_mux

* wire loads of the top level
cforce force 0 150f
cdump dump 0 150f
cpre pre 0 150f
ctpad tpad 0 200f
cpad pad 0 200f

.control
set num_threads=1

* series gates, both directions of 210 uA
dc vxpl 0 0.2 0.05 ixp -210u 210u 420u
let ron = abs(v(xp1) - v(xpl1)) / 210u
if length(ron) eq 10
  let ron_xp_ohm = vecmax(ron)
  let ron_xp_near_ohm = max(vecmax(ron[0,3]), vecmax(ron[5,8]))
  echo "ron_xp_ohm = $&ron_xp_ohm"
  echo "ron_xp_near_ohm = $&ron_xp_near_ohm"
else
  echo "test_mux bench: the xp sweep came back short"
end
dc vxnl 0 0.2 0.05 ixn -210u 210u 420u
let ron = abs(v(xn1) - v(xnl1)) / 210u
if length(ron) eq 10
  let ron_xn_ohm = vecmax(ron)
  let ron_xn_near_ohm = max(vecmax(ron[0,3]), vecmax(ron[5,8]))
  echo "ron_xn_ohm = $&ron_xn_ohm"
  echo "ron_xn_near_ohm = $&ron_xn_near_ohm"
else
  echo "test_mux bench: the xn sweep came back short"
end

* hold gates, 100 ua both ways
dc ixph -100u 100u 200u
let ron = abs(v(xph) - v(ph)) / 100u
if length(ron) eq 2
  let ron_hold_xp_ohm = vecmax(ron)
  echo "ron_hold_xp_ohm = $&ron_hold_xp_ohm"
else
  echo "test_mux bench: the hold xp sweep came back short"
end
dc ixnh -100u 100u 200u
let ron = abs(v(xnh) - v(nh)) / 100u
if length(ron) eq 2
  let ron_hold_xn_ohm = vecmax(ron)
  echo "ron_hold_xn_ohm = $&ron_hold_xn_ohm"
else
  echo "test_mux bench: the hold xn sweep came back short"
end

* added capacitance
ac lin 1 6meg 6meg
if length(frequency) eq 1
  let c_xp_ff = abs(imag(i(vxp2))) / (2 * pi * 6e6) * 1e15
  let c_xpl_ff = abs(imag(i(vxpl2))) / (2 * pi * 6e6) * 1e15
  let c_z_ff = abs(imag(i(vz2))) / (2 * pi * 6e6) * 1e15
  echo "c_xp_ff = $&c_xp_ff"
  echo "c_xpl_ff = $&c_xpl_ff"
  echo "c_z_ff = $&c_z_ff"
else
  echo "test_mux bench: the ac run came back empty"
end

* a failed meas keeps what the name held, so each starts out impossible
tran 2n 8.5u
let idle_normal = 1
let idle_hold = 1
let active_supply = 1
let mux_supply = 1
let leak = 1
let series_leak = 1
let pre_v = -1
let dump_v = -1
let force_lo_v = -1
let force_hi_v = -1
let stray_lo = -1
let stray_hi = -1
let clean_lo = -1
let clean_hi = -1
let dump_idle_v = -1
let hold_gate_leak = 1
let series_open_leak = 1
let held_offset = 1
meas tran idle_normal avg i(vlevel_supply) from=1u to=1.5u > /dev/null
meas tran idle_hold avg i(vlevel_supply) from=3u to=3.5u > /dev/null
meas tran active_supply avg i(vlevel_supply) from=5.5u to=6u > /dev/null
meas tran mux_supply avg i(vsupply) from=3u to=3.5u > /dev/null
meas tran leak avg i(vz3) from=1u to=1.5u > /dev/null
meas tran series_leak avg i(vxpl4) from=7.5u to=8u > /dev/null
meas tran pre_v avg v(pre) from=3u to=3.5u > /dev/null
meas tran dump_v avg v(dump) from=5.5u to=6u > /dev/null
meas tran force_lo_v avg v(force) from=5.5u to=6u > /dev/null
meas tran force_hi_v avg v(force) from=7.5u to=8u > /dev/null
meas tran stray_lo avg v(z4) from=5.5u to=6u > /dev/null
meas tran stray_hi avg v(z4) from=7.5u to=8u > /dev/null
meas tran clean_lo avg v(z5) from=5.5u to=6u > /dev/null
meas tran clean_hi avg v(z5) from=7.5u to=8u > /dev/null
meas tran dump_idle_v avg v(dump) from=1u to=1.5u > /dev/null
meas tran hold_gate_leak avg i(vn1) from=1u to=1.5u > /dev/null
meas tran series_open_leak avg i(vxpl) from=3u to=3.5u > /dev/null
let xp_n = v(xp1) - v(n1)
meas tran held_offset avg xp_n from=3u to=3.5u > /dev/null
let missing = (idle_normal gt 0) + (idle_hold gt 0) + (active_supply gt 0) + (mux_supply gt 0)
let missing = missing + (leak eq 1) + (series_leak eq 1)
let missing = missing + (pre_v lt 0) + (dump_v lt 0) + (force_lo_v lt 0) + (force_hi_v lt 0)
let missing = missing + (stray_lo lt 0) + (stray_hi lt 0) + (clean_lo lt 0) + (clean_hi lt 0)
let missing = missing + (dump_idle_v lt 0) + (hold_gate_leak eq 1) + (series_open_leak eq 1) + (held_offset eq 1)
if missing eq 0
  let vdd_v = v(vdd)[0]
  let force_step_ratio = (force_hi_v - force_lo_v) / vdd_v
  let clean_step = clean_hi - clean_lo
  let z_step_err_pct = 100 * (clean_step / (force_hi_v - force_lo_v) - 1)
  let stray_err_pct = 100 * ((stray_hi - stray_lo) / clean_step - 1)
  let ron_force_ohm = max(abs(clean_lo - stray_lo), abs(clean_hi - stray_hi)) / 3u
  let pre_ratio = pre_v / vdd_v
  let idle_ua = max(-idle_normal, -idle_hold) * 1e6
  let active_ma = -active_supply * 1e3
  let mux_idle_na = -mux_supply / 5 * 1e9
  let leak_z_na = abs(leak) * 1e9
  let leak_series_na = abs(series_leak) * 1e9
  echo "leak_z_na = $&leak_z_na"
  echo "leak_series_na = $&leak_series_na"
  echo "force_lo_v = $&force_lo_v"
  echo "force_hi_v = $&force_hi_v"
  echo "force_step_ratio = $&force_step_ratio"
  echo "z_step_err_pct = $&z_step_err_pct"
  echo "stray_err_pct = $&stray_err_pct"
  echo "ron_force_ohm = $&ron_force_ohm"
  let hold_leak_na = abs(hold_gate_leak) * 1e9
  let open_leak_na = abs(series_open_leak) * 1e9
  let held_offset_mv = held_offset * 1e3
  echo "dump_v = $&dump_v"
  echo "dump_idle_v = $&dump_idle_v"
  echo "hold_leak_na = $&hold_leak_na"
  echo "open_leak_na = $&open_leak_na"
  echo "held_offset_mv = $&held_offset_mv"
  echo "pre_v = $&pre_v"
  echo "pre_ratio = $&pre_ratio"
  echo "idle_ua = $&idle_ua"
  echo "active_ma = $&active_ma"
  echo "mux_idle_na = $&mux_idle_na"
else
  echo "test_mux bench: $&missing transient measures came back empty"
end
.endc
.end
