matching of g between the seven cdta units, each fed by its own copy of the bias block's ig mirror
.include circuit/cdta.spice
.include circuit/bias.spice

* the bias block at trim code 7 (bits 0 to 2 high), out of power-down
vsupply vdd 0 {vdd}
iref vdd iref 10u
vtrim_high trim_high 0 {vdd}
xbias iref 0 trim_high trim_high trim_high 0 ig1 ig2 ig3 ig4 ig5 ig6 ig7 ii1 ii2 ii3 ii4 ii5 ii6 ii7 igo iamp hold vdd 0 bias
xigo igo igo 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xiamp iamp iamp 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
chold hold 0 300f

* every z on one source about the z reference, every x on the pad level through its own meter;
* p and n carry no current, as in the cdta bench
vz z 0 {0.70 * vdd}
vx x 0 {0.85 * vdd}
x1 p1 n1 z xp1 xn1 ig1 ii1 vdd 0 cdta
x2 p2 n2 z xp2 xn2 ig2 ii2 vdd 0 cdta
x3 p3 n3 z xp3 xn3 ig3 ii3 vdd 0 cdta
x4 p4 n4 z xp4 xn4 ig4 ii4 vdd 0 cdta
x5 p5 n5 z xp5 xn5 ig5 ii5 vdd 0 cdta
x6 p6 n6 z xp6 xn6 ig6 ii6 vdd 0 cdta
x7 p7 n7 z xp7 xn7 ig7 ii7 vdd 0 cdta
vp1 xp1 x 0
vp2 xp2 x 0
vp3 xp3 x 0
vp4 xp4 x 0
vp5 xp5 x 0
vp6 xp6 x 0
vp7 xp7 x 0
vn1 xn1 x 0
vn2 xn2 x 0
vn3 xn3 x 0
vn4 xn4 x 0
vn5 xn5 x 0
vn6 xn6 x 0
vn7 xn7 x 0

.control
set num_threads=1
option reltol=1e-5
* the bias block's start-up needs a transient operating point
option optran 1 1 1 100n 40u 0
op
let vd = v(vdd)
let zlo = 0.67*vd
let zhi = 0.73*vd
let dz = zhi - zlo
let zstep = dz*0.999
set dz = "$&dz"
* two points, z at 0.70 vdd less and plus 0.03 vdd, as the test mode's read
dc vz $&zlo $&zhi $&zstep
let gp = vector(7)
let gn = vector(7)
let gp[0] = (i(vp1)[1] - i(vp1)[0])/$dz
let gp[1] = (i(vp2)[1] - i(vp2)[0])/$dz
let gp[2] = (i(vp3)[1] - i(vp3)[0])/$dz
let gp[3] = (i(vp4)[1] - i(vp4)[0])/$dz
let gp[4] = (i(vp5)[1] - i(vp5)[0])/$dz
let gp[5] = (i(vp6)[1] - i(vp6)[0])/$dz
let gp[6] = (i(vp7)[1] - i(vp7)[0])/$dz
let gn[0] = (i(vn1)[0] - i(vn1)[1])/$dz
let gn[1] = (i(vn2)[0] - i(vn2)[1])/$dz
let gn[2] = (i(vn3)[0] - i(vn3)[1])/$dz
let gn[3] = (i(vn4)[0] - i(vn4)[1])/$dz
let gn[4] = (i(vn5)[0] - i(vn5)[1])/$dz
let gn[5] = (i(vn6)[0] - i(vn6)[1])/$dz
let gn[6] = (i(vn7)[0] - i(vn7)[1])/$dz
let ratio = gn/gp
print gp gn ratio
let gmean = mean(gp)
let rmean = mean(ratio)
* sample standard deviations over the seven units
let gsigma = sqrt(mean((gp - gmean)^2)*7/6)
let rsigma = sqrt(mean((ratio - rmean)^2)*7/6)
let g_mean_us = 1e6*gmean
let g_sigma_pct = 100*gsigma/gmean
let g_spread_pct = 100*(vecmax(gp) - vecmin(gp))/gmean
let ratio_sigma_pct = 100*rsigma
echo "g_mean_uS = $&g_mean_us"
* a bias block that did not start leaves g near zero; the spread is then not printed, so the row fails
if gmean gt 400e-6
  echo "g_sigma_pct = $&g_sigma_pct"
  echo "g_spread_pct = $&g_spread_pct"
  echo "ratio_sigma_pct = $&ratio_sigma_pct"
else
  echo "error: g of the units is $&g_mean_us uS, so the bias block did not start"
end
.endc
.end
