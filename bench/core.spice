drawn cdta with cl1, integrator phase into p inputs
.include circuit/cdta.spice

* supplies, the dut alone on vdd_dut
vdut vdd_dut 0 {vdd}
vrest vdd 0 {vdd}

* device under test, z loaded by its own cl1 only
idut_g vdd ig1 50u
idut_i vdd ii1 25u
iin_p 0 p1 dc 0 ac 1
iin_n 0 n1 dc 0 ac 0
xdut p1 n1 z1 xp1 xn1 ig1 ii1 vdd_dut 0 cdta_l1

* z dc level through a choke, open at signal frequencies
vforce zf 0 {0.7*vdd}
lhold zf z1 1e9

* outputs through 300 ohm into load units, as in the cdta bench
vmeas_xp xp1 xp1r 0
xr_xp xp1r p2 0 sky130_fd_pr__res_high_po w=2 l=0.62
vmeas_xn xn1 xn1r 0
xr_xn xn1r p3 0 sky130_fd_pr__res_high_po w=2 l=0.62

* load units, each damped by its own outputs
iload2_g vdd ig2 50u
iload2_i vdd ii2 25u
xload2 p2 n2 z2 n2 p2 ig2 ii2 vdd 0 cdta
xcz2 z2 0 sky130_fd_pr__cap_mim_m3_1 w=86.6 l=86.6
iload3_g vdd ig3 50u
iload3_i vdd ii3 25u
xload3 p3 n3 z3 n3 p3 ig3 ii3 vdd 0 cdta
xcz3 z3 0 sky130_fd_pr__cap_mim_m3_1 w=86.6 l=86.6

.control
set num_threads=1
option reltol=1e-5

* measurements are silent and start from a sentinel, so a failed one is caught
define failed(x) (x > 1e29)

* z level where the x+ current is zero
op
let vref = v(xdut.ref)
let vstart = vref - 0.2
let vstop = vref + 0.2
dc vforce $&vstart $&vstop 10m
let vz0 = 1e30
meas dc vz0 when i(vmeas_xp)=0 > /dev/null
if failed(vz0)
  echo "error: no zero crossing of the x+ current"
end
echo "vz0_v = $&vz0"

* integrator phase errors at 5 MHz, z free
alter vforce dc=$&vz0
ac dec 50 1e5 1e7
let phase_xp = 180/pi*cph(i(vmeas_xp)) + 90
let phase_xn = 180/pi*cph(-i(vmeas_xn)) + 90
let phase_xp_5m = 1e30
let phase_xn_5m = 1e30
meas ac phase_xp_5m find phase_xp at=5e6 > /dev/null
meas ac phase_xn_5m find phase_xn at=5e6 > /dev/null
if failed(phase_xp_5m) | failed(phase_xn_5m)
  echo "error: integrator run"
end
let loop_phase = phase_xp_5m + phase_xn_5m
echo "phase_xp_5m_deg = $&phase_xp_5m"
echo "phase_xn_5m_deg = $&phase_xn_5m"
echo "loop_phase_5m_deg = $&loop_phase"
.endc
.end
