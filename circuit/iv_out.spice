* quiescent level of the last ladder node as a share of vdd
.param iv_out_z_level = 0.7

.subckt iv_out in out igo iamp pd vdd vss
xcore in sum out igo iamp pd vdd vss iv_out_core
* r_f g_o = 5.25 gives 4 kohm after the ladder. The stability testbench repeats this line.
xrf out sum vss sky130_fd_pr__res_high_po w=0.35 l=9.76
.ends iv_out

.subckt iv_out_core in sum out igo iamp pd vdd vss

* control
xpdn pd_b pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpdp pd_b pd vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* references
* 20 parallel units share the divider so that its ratio is exact. 3.1 kohm seen from level, since xgb's gate
* carries its source's signal onto level: against 12.5 kohm and xzc that pickup was in phase with z7 above 3 mhz
* and took 0.1 db off vout at 5 mhz, and at 3.1 kohm it is mostly in quadrature over the band (design notes)
xzt vdd level vss sky130_fd_pr__res_high_po w=0.35 l=66.875 m={20*iv_out_z_level} mult={20*iv_out_z_level}
xzb level zbot vss sky130_fd_pr__res_high_po w=0.35 l=66.875 m={20*(1-iv_out_z_level)} mult={20*(1-iv_out_z_level)}
* switched at the foot only, and wide for the divider's 124 ua, so that the level moves by under 0.3 mv
xzn zbot pd_b vss vss sky130_fd_pr__nfet_01v8 w=40 l=0.15 m=4 mult=4 ad=11.6 as=11.6 pd=80.58 ps=80.58
* 12.5 ns with the divider
xzc level vss sky130_fd_pr__cap_mim_m3_1 w=44 l=44
* 100 kohm halves, 50 ns with xmc
xmt vdd mid vss sky130_fd_pr__res_high_po w=0.35 l=106.4
xmb mid mbot vss sky130_fd_pr__res_high_po w=0.35 l=106.4
xmn mbot pd_b vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmc mid vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22

* bias lines
* low density, so the tails keep 0.1 v of vdsat
xgo igo igo vss vss sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xam iamp iamp vss vss sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xfn fold_p igo vss vss sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xfp fold_p fold_p vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=2 ad=9.28 as=9.28 pd=64.58 ps=64.58
xoffg igo pd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xoffa iamp pd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xofff fold_p pd_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* transconductor
* 100 ua each, the g_o set mostly by xdeg so that it follows 1/r like the cdta
xta src_a igo vss vss sky130_fd_pr__nfet_01v8 w=20 l=1 m=4 mult=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
xtb src_b igo vss vss sky130_fd_pr__nfet_01v8 w=20 l=1 m=4 mult=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
* moderate inversion for headroom at 1.62 v, l=1 against the drain offset
xga sum in src_a vss sky130_fd_pr__nfet_01v8 w=40 l=1 m=2 mult=2 ad=11.6 as=11.6 pd=80.58 ps=80.58
xgb fold_b level src_b vss sky130_fd_pr__nfet_01v8 w=40 l=1 m=2 mult=2 ad=11.6 as=11.6 pd=80.58 ps=80.58
* sets g_o near 500 ua/v, a third of the pair's own gm
xdeg src_a src_b vss sky130_fd_pr__res_high_po w=0.35 l=1.36
* 150 ua folding sources, l=2 so that the 0.2 v between their drains hardly matters
xba sum fold_p vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=2 m=6 mult=6 ad=9.28 as=9.28 pd=64.58 ps=64.58
xbb fold_b fold_p vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=2 m=6 mult=6 ad=9.28 as=9.28 pd=64.58 ps=64.58
* xrs lifts fold_b to near the level of sum, so both halves see the same drain voltage
xrs fold_b fold_g vss sky130_fd_pr__res_high_po w=0.35 l=2.24
xna fold_g fold_g vss vss sky130_fd_pr__nfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
xnb sum fold_g vss vss sky130_fd_pr__nfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58

* amplifier, first stage
xa5 tail iamp vss vss sky130_fd_pr__nfet_01v8 w=20 l=1 m=2 mult=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
* wide, as only 0.2 v is left under the 0.81 v input
xa1 first_d sum tail vss sky130_fd_pr__nfet_01v8 w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58
xa2 first mid tail vss sky130_fd_pr__nfet_01v8 w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58
* wide, low vsg
xa3 first_d first_d vdd vdd sky130_fd_pr__pfet_01v8 w=64 l=0.5 ad=18.56 as=18.56 pd=128.58 ps=128.58
xa4 first first_d vdd vdd sky130_fd_pr__pfet_01v8 w=64 l=0.5 ad=18.56 as=18.56 pd=128.58 ps=128.58
xoffx first pd_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* amplifier, output stage
* six times xa4 for 150 ua
xa6 out first vdd vdd sky130_fd_pr__pfet_01v8 w=64 l=0.5 m=6 mult=6 ad=18.56 as=18.56 pd=128.58 ps=128.58
xa7 out iamp vss vss sky130_fd_pr__nfet_01v8 w=20 l=1 m=6 mult=6 ad=5.8 as=5.8 pd=40.58 ps=40.58
* miller capacitor for about 30 mhz of unity gain, with a nulling resistor near 1/gm of xa6
xcc first comp sky130_fd_pr__cap_mim_m3_1 w=31 l=31
xrz comp out vss sky130_fd_pr__res_high_po w=0.35 l=0.5
.ends iv_out_core
