test_ctrl in ngspice through d_cosim, loading state 4 force high then force low
.include circuit/test_ctrl_cosim.inc
.include circuit/test_mux.spice
.include circuit/test_level.spice

.param x_level = 0.70
.param z_level = {0.60 * vdd}

vsupply vdd 0 {vdd}

* tester pins, 1 kohm and 1 ns edges, sclk at 10 MHz; frames 10010 and 10001, msb first
vtest_en test_en_source 0 pwl(0 0 100n 0 101n {vdd} 2000n {vdd} 2001n 0)
vsclk sclk_source 0 pwl(0 0
+ 300n 0 301n {vdd} 350n {vdd} 351n 0 400n 0 401n {vdd} 450n {vdd} 451n 0
+ 500n 0 501n {vdd} 550n {vdd} 551n 0 600n 0 601n {vdd} 650n {vdd} 651n 0
+ 700n 0 701n {vdd} 750n {vdd} 751n 0
+ 1200n 0 1201n {vdd} 1250n {vdd} 1251n 0 1300n 0 1301n {vdd} 1350n {vdd} 1351n 0
+ 1400n 0 1401n {vdd} 1450n {vdd} 1451n 0 1500n 0 1501n {vdd} 1550n {vdd} 1551n 0
+ 1600n 0 1601n {vdd} 1650n {vdd} 1651n 0)
vsdata sdata_source 0 pwl(0 0 250n 0 251n {vdd} 350n {vdd} 351n 0 550n 0 551n {vdd} 650n {vdd} 651n 0
+ 1150n 0 1151n {vdd} 1250n {vdd} 1251n 0 1550n 0 1551n {vdd} 1650n {vdd} 1651n 0)
rtest_en test_en_source test_en 1k
rsclk sclk_source sclk 1k
rsdata sdata_source sdata 1k
ctest_en test_en 0 1p
csclk sclk 0 1p
csdata sdata 0 1p

xcontrol test_en sclk sdata sel1 sel2 sel3 sel4 sel5 sel6 sel7 level active vdd 0 test_ctrl_a

* the controller's loads: test_level and the seven muxes, x nodes near the p-input level, z on 25 pF
vhold hold 0 0
vx_level x_level_node 0 {x_level}
vz_rest z_rest 0 {z_level}
vtpad tpad_source 0 {vdd}
rtpad tpad_source tpad 100
xlevel active level hold force dump pre pad tpad x1 x2 x3 x4 x5 x6 x7 x1 x2 x3 x4 x5 x6 x7
+ sel1 sel2 sel3 sel4 sel5 sel6 sel7 vdd 0 test_level
rx1 x1 x_level_node 100k
rx2 x2 x_level_node 100k
rx3 x3 x_level_node 100k
rx4 x4 x_level_node 100k
rx5 x5 x_level_node 100k
rx6 x6 x_level_node 100k
rx7 x7 x_level_node 100k
rz1 z1 z_rest 1.5meg
rz2 z2 z_rest 1.5meg
rz3 z3 z_rest 1.5meg
rz4 z4 z_rest 1.5meg
rz5 z5 z_rest 1.5meg
rz6 z6 z_rest 1.5meg
rz7 z7 z_rest 1.5meg
xcz1 z1 0 sky130_fd_pr__cap_mim_m3_1 w=110 l=110
xcz2 z2 0 sky130_fd_pr__cap_mim_m3_1 w=110 l=110
xcz3 z3 0 sky130_fd_pr__cap_mim_m3_1 w=110 l=110
xcz4 z4 0 sky130_fd_pr__cap_mim_m3_1 w=110 l=110
xcz5 z5 0 sky130_fd_pr__cap_mim_m3_1 w=110 l=110
xcz6 z6 0 sky130_fd_pr__cap_mim_m3_1 w=110 l=110
xcz7 z7 0 sky130_fd_pr__cap_mim_m3_1 w=110 l=110
xmux1 x1 x1 x_level_node x_level_node z1 x_level_node x_level_node force dump pre pad sel1 hold 0 vdd 0 test_mux
xmux2 x2 x2 x_level_node x_level_node z2 x_level_node x_level_node force dump pre pad sel2 hold 0 vdd 0 test_mux
xmux3 x3 x3 x_level_node x_level_node z3 x_level_node x_level_node force dump pre pad sel3 hold 0 vdd 0 test_mux
xmux4 x4 x4 x_level_node x_level_node z4 x_level_node x_level_node force dump pre pad sel4 hold 0 vdd 0 test_mux
xmux5 x5 x5 x_level_node x_level_node z5 x_level_node x_level_node force dump pre pad sel5 hold 0 vdd 0 test_mux
xmux6 x6 x6 x_level_node x_level_node z6 x_level_node x_level_node force dump pre pad sel6 hold 0 vdd 0 test_mux
xmux7 x7 x7 x_level_node x_level_node z7 x_level_node x_level_node force dump pre pad sel7 hold 0 vdd 0 test_mux
cforce force 0 150f
cdump dump 0 150f
cpre pre 0 150f
ctpad tpad 0 200f
cpad pad 0 200f

.control
set num_threads=1
tran 0.2n 2400n

* a failed meas keeps what the name held, so each starts out impossible
let early = 1e3
let others_on = 1e3
let partial_sel4 = -1
let partial_level = -1
let high_sel4 = -1
let high_level = -1
let high_active = -1
let low_sel4 = -1
let low_level = 1e3
let low_active = -1
let cleared = 1e3
let z4_high = -1
let sclk_last = -1
let sel4_rise = -1
meas tran early max v(active) from=0 to=695n > /dev/null
let others = max(max(max(v(sel1), v(sel2)), max(v(sel3), v(sel5))), max(v(sel6), v(sel7)))
meas tran others_on max others from=0 to=2400n > /dev/null
meas tran high_sel4 min v(sel4) from=900n to=1100n > /dev/null
meas tran high_level min v(level) from=900n to=1100n > /dev/null
meas tran high_active min v(active) from=900n to=1100n > /dev/null
meas tran partial_sel4 min v(sel4) from=1100n to=1595n > /dev/null
meas tran partial_level min v(level) from=1100n to=1595n > /dev/null
meas tran low_sel4 min v(sel4) from=1800n to=1990n > /dev/null
meas tran low_level max v(level) from=1800n to=1990n > /dev/null
meas tran low_active min v(active) from=1800n to=1990n > /dev/null
let any_on = max(max(v(sel4), v(level)), v(active))
meas tran cleared max any_on from=2100n to=2400n > /dev/null
meas tran z4_high avg v(z4) from=1000n to=1100n > /dev/null
meas tran sclk_last when v(sclk)={vdd / 2} rise=5 > /dev/null
meas tran sel4_rise when v(sel4)={vdd / 2} rise=1 > /dev/null

let found = (early lt 1e3) + (others_on lt 1e3) + (partial_sel4 ge 0) + (partial_level ge 0)
let found = found + (high_sel4 ge 0) + (high_level ge 0) + (high_active ge 0) + (low_sel4 ge 0)
let found = found + (low_level lt 1e3) + (low_active ge 0) + (cleared lt 1e3) + (z4_high ge 0)
let found = found + (sclk_last gt 0) + (sel4_rise gt 0)
if found eq 14
  let vdd_v = v(vdd)[0]
  let low = 0.1 * vdd_v
  let high = 0.9 * vdd_v
  let frame_ok = (early lt low) * (others_on lt low) * (high_sel4 gt high) * (high_level gt high) * (high_active gt high)
  let frame_ok = frame_ok * (partial_sel4 gt high) * (partial_level gt high)
  let frame_ok = frame_ok * (low_sel4 gt high) * (low_level lt low) * (low_active gt high) * (cleared lt low)
  let sel4_delay_ns = (sel4_rise - sclk_last) * 1e9
  let z4_force_ratio = z4_high / vdd_v
  echo "frame_ok = $&frame_ok"
  echo "sel4_delay_ns = $&sel4_delay_ns"
  echo "z4_force_ratio = $&z4_force_ratio"
else
  echo "test_ctrl_cosim bench: some measures came back empty"
  echo "frame_ok = 0"
end
.endc
.end
