cdta block bench
.include circuit/cdta.spice

* supplies, the dut alone on vdd_dut
vdut vdd_dut 0 {vdd}
vrest vdd 0 {vdd}

* device under test
idut_g vdd ig1 50u
idut_i vdd ii1 25u
iin_p 0 p1 dc 0 ac 1
iin_n 0 n1 dc 0 ac 0
xdut p1 n1 z1 xp1 xn1 ig1 ii1 vdd_dut 0 cdta

* z capacitor and forcing path
* rforce is raised to 1e15 for the integrator runs, where lhold keeps the dc level
vmeas_z zc z1 0
xcz zc 0 sky130_fd_pr__cap_mim_m3_1 w=86.6 l=86.6
vforce zf0 0 {0.7*vdd} ac 0
vsine zf zf0 dc 0 sin(0 0.1 2e6 2u)
rforce zf zc 1e-3
lhold zf zc 1e9

* outputs through 300 ohm into load units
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

* input loop broken at the common-gate device
* copies of the input stage are biased from the dut's own nets, one with p open and
* one with p loaded like an x output behind 300 ohm
elb_level level_lb 0 xdut.level 0 1
elb_bias bias_lb 0 xdut.bias_p 0 1
elb_z z_lb 0 z1 0 1
xlb_open p_open z_lb gate_open drive_open level_lb bias_lb vdd 0 cdta_input
vinj_open gate_open drive_open dc 0 ac 0
iinj_open 0 gate_open dc 0 ac 0
xlb_load p_load z_lb gate_load drive_load level_lb bias_lb vdd 0 cdta_input
vinj_load gate_load drive_load dc 0 ac 0
iinj_load 0 gate_load dc 0 ac 0
xr_lb p_load x_lb 0 sky130_fd_pr__res_high_po w=2 l=0.62
xc_lb x_lb 0 sky130_fd_pr__cap_mim_m3_1 w=7 l=7

.control
set num_threads=1
option reltol=1e-5

* measurements are silent and start from a sentinel, so a failed one is caught
define failed(x) (x > 1e29)

* operating point
op
let vin = v(p1)
let vref = v(xdut.ref)
echo "vin_v = $&vin"

* dc transfer of z about its zero-current level
let vstart = vref - 0.2
let vstop = vref + 0.2
set vref_v = "$&vref"
* the output devices' drain-source and saturation voltages along the sweep, for their margins
save all @m.xdut.xpair_z.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xdut.xpair_z.msky130_fd_pr__nfet_01v8_lvt[vdsat] @m.xdut.xpair_ref.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xdut.xpair_ref.msky130_fd_pr__nfet_01v8_lvt[vdsat] @m.xdut.xload_p.msky130_fd_pr__pfet_01v8[vds] @m.xdut.xload_p.msky130_fd_pr__pfet_01v8[vdsat] @m.xdut.xload_n.msky130_fd_pr__pfet_01v8[vds] @m.xdut.xload_n.msky130_fd_pr__pfet_01v8[vdsat] @m.xdut.xtail.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xtail.msky130_fd_pr__nfet_01v8[vdsat]
dc vforce $&vstart $&vstop 1m
let vz0 = 1e30
meas dc vz0 when i(vmeas_xp)=0 > /dev/null
if failed(vz0)
  echo "error: no zero crossing of the x+ current"
end
let vhi = vz0 + 0.054
let vlo = vz0 - 0.054
let ixp_hi = 1e30
let ixp_lo = 1e30
let ixn_hi = 1e30
let ixn_lo = 1e30
let iz_hi = 1e30
let iz_lo = 1e30
meas dc ixp_hi find i(vmeas_xp) at=$&vhi > /dev/null
meas dc ixp_lo find i(vmeas_xp) at=$&vlo > /dev/null
meas dc ixn_hi find i(vmeas_xn) at=$&vhi > /dev/null
meas dc ixn_lo find i(vmeas_xn) at=$&vlo > /dev/null
meas dc iz_hi find i(vmeas_z) at=$&vhi > /dev/null
meas dc iz_lo find i(vmeas_z) at=$&vlo > /dev/null
if failed(ixp_hi) | failed(ixp_lo) | failed(ixn_hi) | failed(ixn_lo) | failed(iz_hi) | failed(iz_lo)
  echo "error: dc step of z out of the sweep"
end
let g_us = 1e6*(ixp_hi - ixp_lo)/0.108
let g_xn_us = -1e6*(ixn_hi - ixn_lo)/0.108
let rz_mohm = 1e-6*0.108/(iz_hi - iz_lo)
echo "vz0_v = $&vz0"

* zero-current z level against the unit's own reference, and the z-node current balance there:
* the current that the unit drives into z at zero input, which vmeas_z carries out to the forcing source
let iz_zero = 1e30
meas dc iz_zero find i(vmeas_z) at=$&vz0 > /dev/null
if failed(iz_zero)
  echo "error: z current at the zero-current level"
end
let vz_offset_mv = 1000*(vz0 - $vref_v)
let iz_balance_ua = -1e6*iz_zero
echo "vz_offset_mv = $&vz_offset_mv"
echo "iz_balance_uA = $&iz_balance_ua"

* saturation margins, |vds| less |vdsat| in mV, at the ends of the 2 MHz full-scale swing (z +- 0.1 V);
* bench/cdta_margins.py picks the smallest of the output devices
let sat_pair_z = 1000*(abs(@m.xdut.xpair_z.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xdut.xpair_z.msky130_fd_pr__nfet_01v8_lvt[vdsat]))
let sat_pair_ref = 1000*(abs(@m.xdut.xpair_ref.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xdut.xpair_ref.msky130_fd_pr__nfet_01v8_lvt[vdsat]))
let sat_load_p = 1000*(abs(@m.xdut.xload_p.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xload_p.msky130_fd_pr__pfet_01v8[vdsat]))
let sat_load_n = 1000*(abs(@m.xdut.xload_n.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xload_n.msky130_fd_pr__pfet_01v8[vdsat]))
let sat_tail = 1000*(abs(@m.xdut.xtail.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xtail.msky130_fd_pr__nfet_01v8[vdsat]))
let vswing_hi = vz0 + 0.1
let vswing_lo = vz0 - 0.1
foreach device pair_z pair_ref load_p load_n tail
  let margin_hi = 1e30
  let margin_lo = 1e30
  meas dc margin_hi find sat_$device at=$&vswing_hi > /dev/null
  meas dc margin_lo find sat_$device at=$&vswing_lo > /dev/null
  if failed(margin_hi) | failed(margin_lo)
    echo "error: saturation margin of $device"
  end
  echo margin_{$device}_hi_mv = $&margin_hi
  echo margin_{$device}_lo_mv = $&margin_lo
end
echo "g_uS = $&g_us"
echo "g_xn_uS = $&g_xn_us"
let ratio_xn_xp = g_xn_us/g_us
echo "ratio_xn_xp = $&ratio_xn_xp"
echo "rz_Mohm = $&rz_mohm"

* integrator phase and p input resistance, z free
delete all
save all
alter vforce dc=$&vz0
alter rforce 1e15
ac dec 50 1e5 1e8
let phase_xp = 180/pi*cph(i(vmeas_xp)) + 90
let phase_xn = 180/pi*cph(-i(vmeas_xn)) + 90
let rin_p = mag(v(p1))
let phase_6m = 1e30
let phase_5m = 1e30
let phase_xn_6m = 1e30
let phase_xn_5m = 1e30
let rin_p_10m = 1e30
meas ac phase_6m find phase_xp at=6e6 > /dev/null
meas ac phase_5m find phase_xp at=5e6 > /dev/null
meas ac phase_xn_6m find phase_xn at=6e6 > /dev/null
meas ac phase_xn_5m find phase_xn at=5e6 > /dev/null
meas ac rin_p_10m find rin_p at=1e7 > /dev/null
if failed(phase_6m) | failed(phase_5m) | failed(phase_xn_6m) | failed(phase_xn_5m) | failed(rin_p_10m)
  echo "error: integrator run"
end
echo "phase_err_6m_deg = $&phase_6m"
echo "phase_err_5m_deg = $&phase_5m"
echo "phase_xn_6m_deg = $&phase_xn_6m"
echo "phase_xn_5m_deg = $&phase_xn_5m"

* each ladder loop sees the sum of the two outputs' errors
let loop_5m = phase_5m + phase_xn_5m
let loop_6m = phase_6m + phase_xn_6m
echo "loop_phase_5m_deg = $&loop_5m"
echo "loop_phase_6m_deg = $&loop_6m"
echo "rin_p_ohm = $&rin_p_10m"

* n input resistance
alter iin_p acmag=0
alter iin_n acmag=1
ac lin 1 1e7 1e7
let rin_n_ohm = mag(v(n1))
echo "rin_n_ohm = $&rin_n_ohm"

* z node capacitance, z driven
alter iin_n acmag=0
alter rforce 1e-3
alter vforce acmag=1
ac lin 1 6e6 6e6
let cz_pf = 1e12*imag(i(vmeas_z))/(2*pi*6e6)
echo "cz_pf = $&cz_pf"
alter vforce acmag=0

* input loop gain, double injection (voltage run, then current run)
alter vinj_open acmag=1
alter vinj_load acmag=1
ac dec 50 1e5 1e10
let tv_open = -v(drive_open)/v(gate_open)
let tv_load = -v(drive_load)/v(gate_load)
set voltage_run = $curplot
alter vinj_open acmag=0
alter vinj_load acmag=0
alter iinj_open acmag=1
alter iinj_load acmag=1
ac dec 50 1e5 1e10
let ti_open = i(vinj_open)/(1 - i(vinj_open))
let ti_load = i(vinj_load)/(1 - i(vinj_load))
let t_open = ({$voltage_run}.tv_open*ti_open - 1)/({$voltage_run}.tv_open + ti_open + 2)
let t_load = ({$voltage_run}.tv_load*ti_load - 1)/({$voltage_run}.tv_load + ti_load + 2)
let tmag_open = mag(t_open)
let tmag_load = mag(t_load)
let tph_open = 180/pi*cph(t_open)
let tph_load = 180/pi*cph(t_load)
let ph_open = 1e30
let ph_load = 1e30
meas ac ph_open find tph_open when tmag_open=1 fall=1 > /dev/null
meas ac ph_load find tph_load when tmag_load=1 fall=1 > /dev/null
if failed(ph_open) | failed(ph_load)
  echo "error: loop gain does not cross unity"
end
let pm_in_deg = 180 + ph_open
if ph_load < ph_open
  let pm_in_deg = 180 + ph_load
end
echo "pm_in_deg = $&pm_in_deg"
alter iinj_open acmag=0
alter iinj_load acmag=0

* idle current, then x+ current for 0.1 V peak on z at 2 MHz
tran 1n 4.5u 0 1n
let idd_avg = 1e30
meas tran idd_avg avg i(vdut) from=1u to=2u > /dev/null
if failed(idd_avg)
  echo "error: idle current"
end
let idd_ua = -1e6*idd_avg
echo "idd_ua = $&idd_ua"

* harmonics of each output by correlation over four periods; x+ prints as thd_x, x- as thd_xn. Half the sum and
* half the difference of the two outputs are the common and differential parts that each output carries; their
* H2 and H3 print as h2_cm, h2_dm, h3_cm and h3_dm, against the fundamental of x+
let ixp = i(vmeas_xp)
let ixn = i(vmeas_xn)
let ics = (ixp + ixn)/2
let idf = (ixp - ixn)/2
let fundamental_x = 0
let output_count = 0
foreach output xp xn cs df
  let harmonic = vector(8)
  let order = 1
  repeat 7
    let wt = 2*pi*2e6*order*time
    let cosine_part = i$output*cos(wt)
    let sine_part = i$output*sin(wt)
    let hc = 1e30
    let hs = 1e30
    meas tran hc integ cosine_part from=2.5u to=4.5u > /dev/null
    meas tran hs integ sine_part from=2.5u to=4.5u > /dev/null
    if failed(hc) | failed(hs)
      echo "error: harmonic correlation of $output"
    end
    let harmonic[order] = 1e6*sqrt(hc^2 + hs^2)
    let order = order + 1
  end
  if output_count = 0
    let fundamental_x = harmonic[1]
  end
  let distortion = sqrt(harmonic[2]^2 + harmonic[3]^2 + harmonic[4]^2 + harmonic[5]^2 + harmonic[6]^2 + harmonic[7]^2)
  let thd_pct = 100*distortion/harmonic[1]
  let h2_pct = 100*harmonic[2]/harmonic[1]
  let h3_pct = 100*harmonic[3]/harmonic[1]
  if output_count = 0
    echo thd_x_pct = $&thd_pct
    echo h2_x_pct = $&h2_pct
    echo h3_x_pct = $&h3_pct
  end
  if output_count = 1
    echo thd_xn_pct = $&thd_pct
    echo h2_xn_pct = $&h2_pct
    echo h3_xn_pct = $&h3_pct
  end
  let h2_pct = 100*harmonic[2]/fundamental_x
  let h3_pct = 100*harmonic[3]/fundamental_x
  if output_count = 2
    echo h2_cm_pct = $&h2_pct
    echo h3_cm_pct = $&h3_pct
  end
  if output_count = 3
    echo h2_dm_pct = $&h2_pct
    echo h3_dm_pct = $&h3_pct
  end
  let output_count = output_count + 1
end
.endc
.end
