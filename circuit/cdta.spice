* regulated common-gate input, shared by p and n
.subckt cdta_input in out gate drive level bias_p vdd vss
* 185 uA sets the class-a input range, wide for a low v_dsat
xsource in bias_p vdd vdd sky130_fd_pr__pfet_01v8 w=17 l=0.5 m=5 mult=5 ad=4.93 as=4.93 pd=34.58 ps=34.58
* short l for f_t, wide for a low v_dsat under z, body on source
xcommon_gate out gate in in sky130_fd_pr__pfet_01v8 w=10 l=0.18 m=7 mult=7 ad=2.9 as=2.9 pd=20.58 ps=20.58
* same size and current as xreplica, so in settles at top
xsense sense level in in sky130_fd_pr__pfet_01v8 w=10 l=0.18 m=2 mult=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
* 1:4 mirror, small gates keep the sense node fast
xdiode sense sense vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xgain drive sense vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.35 m=4 mult=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
* 20 uA, long l for loop gain
xload drive bias_p vdd vdd sky130_fd_pr__pfet_01v8 w=25 l=1 ad=7.25 as=7.25 pd=50.58 ps=50.58
* 128 fF puts the loop crossing near 250 MHz with 60 degrees
xcompensation drive vss sky130_fd_pr__cap_mim_m3_1 w=8 l=8
.ends cdta_input

.subckt cdta p n z xp xn ig ii vdd vss

* inputs
xinput_p p z drive_p drive_p level bias_p vdd vss cdta_input
xinput_n n mirror drive_n drive_n level bias_p vdd vss cdta_input

* n current into z, long l and cascodes for r_z
xmirror_cascode_in mirror cascode_n mirror_source vss sky130_fd_pr__nfet_01v8 w=14 l=1 m=4 mult=4 ad=4.06 as=4.06 pd=28.58 ps=28.58
xmirror_in mirror_source mirror vss vss sky130_fd_pr__nfet_01v8 w=14 l=1 m=4 mult=4 ad=4.06 as=4.06 pd=28.58 ps=28.58
xmirror_cascode_out z cascode_n output_source vss sky130_fd_pr__nfet_01v8 w=14 l=1 m=4 mult=4 ad=4.06 as=4.06 pd=28.58 ps=28.58
xmirror_out output_source mirror vss vss sky130_fd_pr__nfet_01v8 w=14 l=1 m=4 mult=4 ad=4.06 as=4.06 pd=28.58 ps=28.58

* transconductor, z against ref
* three quarters of each side drain on an output and a quarter on a fold node, whose current is mirrored
* 1:3 into the other output, so that the tails' common-mode current and the loads cancel in each output.
* body on source needs an isolated p-well, and keeps the source swing out of the threshold (h2)
* l = 1 um for the drain conductance under the fold node swing
xpair_z xn z source_z source_z sky130_fd_pr__nfet_01v8 w=6 l=1 m=6 mult=6 ad=1.74 as=1.74 pd=12.58 ps=12.58
xpair_z_fold fold_z z source_z source_z sky130_fd_pr__nfet_01v8 w=6 l=1 m=2 mult=2 ad=1.74 as=1.74 pd=12.58 ps=12.58
xpair_ref xp ref source_ref source_ref sky130_fd_pr__nfet_01v8 w=6 l=1 m=6 mult=6 ad=1.74 as=1.74 pd=12.58 ps=12.58
xpair_ref_fold fold_ref ref source_ref source_ref sky130_fd_pr__nfet_01v8 w=6 l=1 m=2 mult=2 ad=1.74 as=1.74 pd=12.58 ps=12.58
* split tails of 13 ig fingers, 162.5 uA a side
xtail_z source_z ig vss vss sky130_fd_pr__nfet_01v8 w=13.6 l=1 m=13 mult=13 ad=3.944 as=3.944 pd=27.78 ps=27.78
xtail_ref source_ref ig vss vss sky130_fd_pr__nfet_01v8 w=13.6 l=1 m=13 mult=13 ad=3.944 as=3.944 pd=27.78 ps=27.78
* about 0.9 kOhm for g near 650 uA/V at tt on 162.5 uA a side
xdegeneration source_z source_ref vss sky130_fd_pr__res_high_po w=2 l=6
* leads for the fold path's lag (half on each output) and the input's, centred between ss_cold and ff_hot
* z to x+ directly, and z to the mirror input that turns into x-
xfeed z xp sky130_fd_pr__cap_mim_m3_1 w=14.7 l=14.7
xfeed_fold z mirror_ref sky130_fd_pr__cap_mim_m3_1 w=9.83 l=9.83
* 50 uA from the bias
xig ig ig vss vss sky130_fd_pr__nfet_01v8 w=13.6 l=1 m=4 mult=4 ad=3.944 as=3.944 pd=27.78 ps=27.78

* loads, 174 uA on each output and 58 uA on each fold node from a plain ig copy.
* l = 2 um for their drain conductance under the x swing and the fold nodes' swing
xload_p xp load_gate vdd vdd sky130_fd_pr__pfet_01v8 w=38.8 l=2 m=15 mult=15 ad=11.252 as=11.252 pd=78.18 ps=78.18
xload_n xn load_gate vdd vdd sky130_fd_pr__pfet_01v8 w=38.8 l=2 m=15 mult=15 ad=11.252 as=11.252 pd=78.18 ps=78.18
xfold_load_z fold_top_z load_gate vdd vdd sky130_fd_pr__pfet_01v8 w=38.8 l=2 m=5 mult=5 ad=11.252 as=11.252 pd=78.18 ps=78.18
xfold_load_ref fold_top_ref load_gate vdd vdd sky130_fd_pr__pfet_01v8 w=38.8 l=2 m=5 mult=5 ad=11.252 as=11.252 pd=78.18 ps=78.18
xload_diode load_gate load_gate vdd vdd sky130_fd_pr__pfet_01v8 w=38.8 l=2 m=2 mult=2 ad=11.252 as=11.252 pd=78.18 ps=78.18
xload_sink load_gate ig vss vss sky130_fd_pr__nfet_01v8 w=12.65 l=1 m=2 mult=2 ad=3.6685 as=3.6685 pd=25.88 ps=25.88

* load cascodes, gate one replica drop below top, hold the fold loads at the x loads' drain voltage and carry
* no signal, so that the fold loads' capacitance is off the signal path
xload_cascode_z fold_z fold_gate fold_top_z vdd sky130_fd_pr__pfet_01v8 w=3.5 l=0.18 m=13 mult=13 ad=1.015 as=1.015 pd=7.58 ps=7.58
xload_cascode_ref fold_ref fold_gate fold_top_ref vdd sky130_fd_pr__pfet_01v8 w=3.5 l=0.18 m=13 mult=13 ad=1.015 as=1.015 pd=7.58 ps=7.58
* fold cascodes 0.15 V under the load cascodes, which keeps the pair halves near one drain voltage
xfold_cascode_z mirror_z cascode_gate fold_z vdd sky130_fd_pr__pfet_01v8 w=3.5 l=0.18 m=4 mult=4 ad=1.015 as=1.015 pd=7.58 ps=7.58
xfold_cascode_ref mirror_ref cascode_gate fold_ref vdd sky130_fd_pr__pfet_01v8 w=3.5 l=0.18 m=4 mult=4 ad=1.015 as=1.015 pd=7.58 ps=7.58
xfold_replica fold_gate fold_gate top vdd sky130_fd_pr__pfet_01v8 w=2 l=0.18 ad=0.58 as=0.58 pd=4.58 ps=4.58
* 3.1 uA through 48 kOhm
xcascode_gate_drop fold_gate cascode_gate vss sky130_fd_pr__res_high_po w=0.35 l=51.7
xcascode_gate_sink cascode_gate ig vss vss sky130_fd_pr__nfet_01v8 w=3.4 l=1 ad=0.986 as=0.986 pd=7.58 ps=7.58
xcascode_gate_cap cascode_gate vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xfold_sink fold_gate ig vss vss sky130_fd_pr__nfet_01v8 w=3.4 l=1 ad=0.986 as=0.986 pd=7.58 ps=7.58

* output mirrors 1:3, fold_z into x+ and fold_ref into x-, cascoded from cascode_n
xmirror_cascode_in_z mirror_z cascode_n mirror_source_z vss sky130_fd_pr__nfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmirror_in_z mirror_source_z mirror_z vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmirror_cascode_p xp cascode_n output_source_p vss sky130_fd_pr__nfet_01v8 w=5 l=0.5 m=3 mult=3 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmirror_p output_source_p mirror_z vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.5 m=3 mult=3 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmirror_cascode_in_ref mirror_ref cascode_n mirror_source_ref vss sky130_fd_pr__nfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmirror_in_ref mirror_source_ref mirror_ref vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmirror_cascode_n xn cascode_n output_source_n vss sky130_fd_pr__nfet_01v8 w=5 l=0.5 m=3 mult=3 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmirror_n output_source_n mirror_ref vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.5 m=3 mult=3 ad=1.45 as=1.45 pd=10.58 ps=10.58

* input bias
xii ii ii vss vss sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xii_copy bias_p ii vss vss sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xbias_p bias_p bias_p vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
* 10 uA into a weak diode, cascode gate about one overdrive above the mirror's
xcascode_source cascode_n bias_p vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcascode_diode cascode_n cascode_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* input level
* top sits the difference of two overdrives below vdd (narrow diode against a wide follower),
* which tracks the v_dsat of xsource. xreplica then sets level so that p and n settle at top.
xdrop_diode drop_gate drop_gate vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdrop_sink drop_gate replica_gate vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdrop_source top bias_p vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
xdrop_follower vss drop_gate top top sky130_fd_pr__pfet_01v8 w=4.6 l=0.5 m=4 mult=4 ad=1.334 as=1.334 pd=9.78 ps=9.78
xreplica level level top top sky130_fd_pr__pfet_01v8 w=10 l=0.18 m=2 mult=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
* copies of xload and of the 1:4 mirror give xreplica the current of xsense
xreplica_sink level replica_gate vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xreplica_diode replica_gate replica_gate vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.35 m=4 mult=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xreplica_source replica_gate bias_p vdd vdd sky130_fd_pr__pfet_01v8 w=25 l=1 ad=7.25 as=7.25 pd=50.58 ps=50.58

* z level, a = 0.70
* 20 equal units, 3.7 MOhm in all, about 0.5 uA, since the divider stays on in power-down
xdivider1 vdd d1 vss sky130_fd_pr__res_high_po w=0.35 l=200
xdivider2 d1 d2 vss sky130_fd_pr__res_high_po w=0.35 l=200
xdivider3 d2 d3 vss sky130_fd_pr__res_high_po w=0.35 l=200
xdivider4 d3 d4 vss sky130_fd_pr__res_high_po w=0.35 l=200
xdivider5 d4 d5 vss sky130_fd_pr__res_high_po w=0.35 l=200
xdivider6 d5 ref vss sky130_fd_pr__res_high_po w=0.35 l=200
xdivider7 ref d7 vss sky130_fd_pr__res_high_po w=0.35 l=200
xdivider8 d7 d8 vss sky130_fd_pr__res_high_po w=0.35 l=200
xdivider9 d8 d9 vss sky130_fd_pr__res_high_po w=0.35 l=200
xdivider10 d9 d10 vss sky130_fd_pr__res_high_po w=0.35 l=200
xdivider11 d10 d11 vss sky130_fd_pr__res_high_po w=0.35 l=200
xdivider12 d11 d12 vss sky130_fd_pr__res_high_po w=0.35 l=200
xdivider13 d12 d13 vss sky130_fd_pr__res_high_po w=0.35 l=200
xdivider14 d13 d14 vss sky130_fd_pr__res_high_po w=0.35 l=200
xdivider15 d14 d15 vss sky130_fd_pr__res_high_po w=0.35 l=200
xdivider16 d15 d16 vss sky130_fd_pr__res_high_po w=0.35 l=200
xdivider17 d16 d17 vss sky130_fd_pr__res_high_po w=0.35 l=200
xdivider18 d17 d18 vss sky130_fd_pr__res_high_po w=0.35 l=200
xdivider19 d18 d19 vss sky130_fd_pr__res_high_po w=0.35 l=200
xdivider20 d19 vss vss sky130_fd_pr__res_high_po w=0.35 l=200
* 2.4 pF keeps ref still against the pair's gate current at 6 MHz
xref_cap ref vss sky130_fd_pr__cap_mim_m3_1 w=35 l=35

.ends cdta
