* one cdta unit with its integrating capacitor cl1, drawn as one leaf cell
* the devices equal those of the cdta subcircuit, with the shared input stage written out twice and xfeed
* larger for the drawn wiring
.subckt cdta_l1 p n z xp xn ig ii vdd vss

* p input
* 185 uA sets the class-a input range, wide for a low v_dsat
xinput_p_source p bias_p vdd vdd sky130_fd_pr__pfet_01v8 w=17 l=0.5 m=5 mult=5 ad=4.93 as=4.93 pd=34.58 ps=34.58
* short l for f_t, wide for a low v_dsat under z, body on source
xinput_p_common_gate z drive_p p p sky130_fd_pr__pfet_01v8 w=10 l=0.18 m=7 mult=7 ad=2.9 as=2.9 pd=20.58 ps=20.58
* same size and current as xreplica, so p settles at top
xinput_p_sense sense_p level p p sky130_fd_pr__pfet_01v8 w=10 l=0.18 m=2 mult=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
* 1:4 mirror, small gates keep the sense node fast
xinput_p_diode sense_p sense_p vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinput_p_gain drive_p sense_p vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.35 m=4 mult=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
* 20 uA, long l for loop gain
xinput_p_load drive_p bias_p vdd vdd sky130_fd_pr__pfet_01v8 w=25 l=1 ad=7.25 as=7.25 pd=50.58 ps=50.58
* 128 fF and 5 kOhm in series, a zero near 250 MHz
xinput_p_compensation drive_p lead_p sky130_fd_pr__cap_mim_m3_1 w=8 l=8
xinput_p_lead lead_p vss vss sky130_fd_pr__res_high_po w=0.35 l=5.4

* n input, a copy of the p input with its output into the mirror
xinput_n_source n bias_p vdd vdd sky130_fd_pr__pfet_01v8 w=17 l=0.5 m=5 mult=5 ad=4.93 as=4.93 pd=34.58 ps=34.58
xinput_n_common_gate mirror drive_n n n sky130_fd_pr__pfet_01v8 w=10 l=0.18 m=7 mult=7 ad=2.9 as=2.9 pd=20.58 ps=20.58
xinput_n_sense sense_n level n n sky130_fd_pr__pfet_01v8 w=10 l=0.18 m=2 mult=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
xinput_n_diode sense_n sense_n vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinput_n_gain drive_n sense_n vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.35 m=4 mult=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinput_n_load drive_n bias_p vdd vdd sky130_fd_pr__pfet_01v8 w=25 l=1 ad=7.25 as=7.25 pd=50.58 ps=50.58
xinput_n_compensation drive_n lead_n sky130_fd_pr__cap_mim_m3_1 w=8 l=8
xinput_n_lead lead_n vss vss sky130_fd_pr__res_high_po w=0.35 l=5.4

* n current into z, long l and cascodes for r_z
xmirror_cascode_in mirror cascode_n mirror_source vss sky130_fd_pr__nfet_01v8 w=14 l=1 m=4 mult=4 ad=4.06 as=4.06 pd=28.58 ps=28.58
xmirror_in mirror_source mirror vss vss sky130_fd_pr__nfet_01v8 w=14 l=1 m=4 mult=4 ad=4.06 as=4.06 pd=28.58 ps=28.58
xmirror_cascode_out z cascode_n output_source vss sky130_fd_pr__nfet_01v8 w=14 l=1 m=4 mult=4 ad=4.06 as=4.06 pd=28.58 ps=28.58
xmirror_out output_source mirror vss vss sky130_fd_pr__nfet_01v8 w=14 l=1 m=4 mult=4 ad=4.06 as=4.06 pd=28.58 ps=28.58

* transconductor, z against ref
* low-threshold pair: at ss and 0 C it needs 0.15 V less gate drive than nfet_01v8 of the same size and
* current, which leaves the tail 81 mV over its v_dsat at the low end of the 2 MHz swing rather than 46 mV,
* where the tail's conductance made H2 (design notes, Low-threshold pair); w/l for g = 650 uA/V at 250 uA a
* side, an overdrive 1.25 times the former 0.31 V, for H3 near a quarter of a percent
xpair_z xn z tail vss sky130_fd_pr__nfet_01v8_lvt w=0.85 l=0.35 m=8 mult=8 ad=0.2465 as=0.2465 pd=2.28 ps=2.28
xpair_ref xp ref tail vss sky130_fd_pr__nfet_01v8_lvt w=0.85 l=0.35 m=8 mult=8 ad=0.2465 as=0.2465 pd=2.28 ps=2.28
* 10 units of the ig diode give 500 uA, wide for a v_dsat near 85 mV under the pair at ss_cold;
* l = 1 um so that the diode, a tenth of the tail at the same density, has 54 um2 (sigma(g) between units)
xtail tail ig vss vss sky130_fd_pr__nfet_01v8 w=13.6 l=1 m=40 mult=40 ad=3.944 as=3.944 pd=27.78 ps=27.78
* five times the replica load each
xload_p xp bias_replica vdd vdd sky130_fd_pr__pfet_01v8 w=9.7 l=0.5 m=20 mult=20 ad=2.813 as=2.813 pd=19.98 ps=19.98
xload_n xn bias_replica vdd vdd sky130_fd_pr__pfet_01v8 w=9.7 l=0.5 m=20 mult=20 ad=2.813 as=2.813 pd=19.98 ps=19.98

* lead and balance capacitors
* the tail's capacitance to ground lags x+ and leads x- alike, so it shares xfeed's lead between the two
* outputs; a pfet gate (inverted at every corner) rather than a MIM, so that against xfeed it grows at ff_hot
* and shrinks at ss_cold, as the load gate node's lag does; 21 um2 sets x+ and x- within 0.01 deg at ss_cold
xtail_cap vdd tail vdd vdd sky130_fd_pr__pfet_01v8 w=5.2 l=4 ad=1.508 as=1.508 pd=10.98 ps=10.98
* z to x+ makes up the lag of both outputs, the input drive node's 0.13 deg on each and the x nodes'; 10.7 um
* against the schematic unit's 10.04 um takes up the 0.04 to 0.07 deg that the drawn wiring on x- and the drive
* nodes adds (design notes, Drawn core)
xfeed z xp sky130_fd_pr__cap_mim_m3_1 w=10.7 l=10.7

* load bias from a tenth-scale replica that sees z too
* 50 uA from the bias: its vt mismatch sets most of sigma(g), so it has four tail fingers rather than two
xig ig ig vss vss sky130_fd_pr__nfet_01v8 w=13.6 l=1 m=4 mult=4 ad=3.944 as=3.944 pd=27.78 ps=27.78
xreplica_tail replica_tail ig vss vss sky130_fd_pr__nfet_01v8 w=13.6 l=1 m=4 mult=4 ad=3.944 as=3.944 pd=27.78 ps=27.78
* wider than a tenth of the pair, so that replica_tail sits on tail
xreplica_pair_ref bias_replica ref replica_tail vss sky130_fd_pr__nfet_01v8_lvt w=0.76 l=0.35 ad=0.2204 as=0.2204 pd=2.1 ps=2.1
xreplica_pair_z bias_replica z replica_tail vss sky130_fd_pr__nfet_01v8_lvt w=0.76 l=0.35 ad=0.2204 as=0.2204 pd=2.1 ps=2.1
* holds the replica load drain near the x level
xreplica_cascode bias_replica level replica_drain replica_drain sky130_fd_pr__pfet_01v8 w=10 l=0.18 m=10 mult=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
xreplica_load replica_drain bias_replica vdd vdd sky130_fd_pr__pfet_01v8 w=9.7 l=0.5 m=4 mult=4 ad=2.813 as=2.813 pd=19.98 ps=19.98

* input bias
xii ii ii vss vss sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xii_copy bias_p ii vss vss sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xbias_p bias_p bias_p vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
* 10 uA into a weak diode, cascode gate about one overdrive above the mirror's
xcascode_source cascode_n bias_p vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcascode_diode cascode_n cascode_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* input level, top tracks the v_dsat of the input sources
xdrop_diode drop_gate drop_gate vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdrop_sink drop_gate replica_gate vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdrop_source top bias_p vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
xdrop_follower vss drop_gate top top sky130_fd_pr__pfet_01v8 w=4.6 l=0.5 m=4 mult=4 ad=1.334 as=1.334 pd=9.78 ps=9.78
xreplica level level top top sky130_fd_pr__pfet_01v8 w=10 l=0.18 m=2 mult=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
* copies of the input load and of the 1:4 mirror give xreplica the current of the sense devices
xreplica_sink level replica_gate vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xreplica_diode replica_gate replica_gate vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.35 m=4 mult=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xreplica_source replica_gate bias_p vdd vdd sky130_fd_pr__pfet_01v8 w=25 l=1 ad=7.25 as=7.25 pd=50.58 ps=50.58

* z level, a = 0.70, 20 equal units of 185 kOhm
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

* cl1, the s2 integrating capacitor times the ladder's scale (midlad.spice) less the z node's share, in 16 equal
* units: 0.9914 x 15.4667 - 0.455 = 14.878 pF, drawn 14.875 pF = 16 x 2 fF/um2 x (21.41 + 0.15 um)^2
xcl1 z vss sky130_fd_pr__cap_mim_m3_1 w=21.41 l=21.41 m=16 mult=16

.ends cdta_l1
