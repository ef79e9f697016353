.subckt test_sense xp xn xp_sense xn_sense sel vdd vss
xsel_n selb sel vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ two small gates only
xsel_p selb sel vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ l 0.18 for leakage
xsense_p xp selb xp_sense vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ carries the 3 uA of the sense divider only
xsense_n xn selb xn_sense vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as xsense_p
.ends test_sense

.subckt test_amp plus minus out bias_n vdd vss

* nmos pair, 10 uA a side
xtail tail bias_n vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 m=2 mult=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ twice the bias diode
xplus mirror plus tail vss sky130_fd_pr__nfet_01v8 w=10 l=1 m=4 mult=4 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ wide for gm near weak inversion
xminus out minus tail vss sky130_fd_pr__nfet_01v8 w=10 l=1 m=4 mult=4 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ as xplus
xmirror_in mirror mirror vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 m=2 mult=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ l 2 for gain
xmirror_out out mirror vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 m=2 mult=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as xmirror_in
.ends test_amp

.subckt test_level active level hold force dump pre pad tpad xp1 xp2 xp3 xp4 xp5 xp6 xp7 xn1 xn2 xn3 xn4 xn5 xn6 xn7 sel1 sel2 sel3 sel4 sel5 sel6 sel7 vdd vss
* the amplifiers stand apart from the rest, so that the stability bench can break each loop at its output
xcore active level hold force dump pre pad tpad xp1 xp2 xp3 xp4 xp5 xp6 xp7 xn1 xn2 xn3 xn4 xn5 xn6 xn7 sel1 sel2 sel3 sel4 sel5 sel6 sel7 xp_mid xn_mid ref bias_n pad_gate dump_gate vdd vss test_level_core
xamp_pad xp_mid ref pad_gate bias_n vdd vss test_amp
xamp_dump xn_mid ref dump_gate bias_n vdd vss test_amp
.ends test_level

.subckt test_level_core active level hold force dump pre pad tpad xp1 xp2 xp3 xp4 xp5 xp6 xp7 xn1 xn2 xn3 xn4 xn5 xn6 xn7 sel1 sel2 sel3 sel4 sel5 sel6 sel7 xp_mid xn_mid ref bias_n pad_gate dump_gate vdd vss

* ratios of vdd, z_ratio must equal the ratio of the cdta's own z divider
.param z_ratio = 0.70
.param force_step = 0.03

* string totals, res_high_po w=0.35 as head_ohm plus sheet_ohm per um, switch drops at tt
.param force_total = 600
.param pre_total = 1.3e6
.param head_ohm = 718.3
.param sheet_ohm = 994.9
.param switch_ohm = 7.7

.param lo_ratio = {z_ratio - force_step}
.param hi_ratio = {z_ratio + force_step}
.param step_ohm = {(hi_ratio - lo_ratio) / (1 - hi_ratio) * force_total}
.param switch_scale = {(1 - lo_ratio) * (force_total + step_ohm) / ((1 - hi_ratio) * force_total)}
.param top_length = {((1 - lo_ratio) * force_total * 42 - head_ohm) / sheet_ohm - 0.247}
.param mid_length = {((lo_ratio * force_total - switch_ohm) * 32 - head_ohm) / sheet_ohm - 0.247}
.param step_length = {((step_ohm - switch_ohm * (switch_scale - 1)) * 115 - head_ohm) / sheet_ohm - 0.247}
.param hi_finger = {10 / switch_scale}
.param sense_ratio = 0.7
.param x_ratio = 0.85
.param sense_top_length = {((1 - sense_ratio) * 500e3 - head_ohm) / sheet_ohm - 0.247}
.param sense_bottom_length = {(sense_ratio * 500e3 - head_ohm) / sheet_ohm - 0.247}
.param ref_top_length = {((1 - x_ratio * sense_ratio) * 250e3 - head_ohm) / sheet_ohm - 0.247}
.param ref_bottom_length = {(x_ratio * sense_ratio * 250e3 - head_ohm) / sheet_ohm - 0.247}
.param bias_length = {(105e3 - head_ohm) / sheet_ohm - 0.247}
.param pre_top_length = {((1 - z_ratio) * pre_total / 5 - head_ohm) / sheet_ohm - 0.247}
.param pre_bottom_length = {(z_ratio * pre_total / 5 - head_ohm) / sheet_ohm - 0.247}

* enables, all off while hold is high
xactive_n active_b active vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum
xactive_p active_b active vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.18 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ l 0.18 for leakage at ff_hot
xlevel_n level_b level vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum
xlevel_p level_b level vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.18 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ l 0.18 for leakage at ff_hot
xlo_na lo_on active_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum
xlo_nb lo_on level vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum
xlo_nc lo_on hold vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum
xlo_pa lo_mid1 active_b vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.18 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ three in series drive a 100 um gate
xlo_pb lo_mid2 level lo_mid1 vdd sky130_fd_pr__pfet_01v8 w=6 l=0.18 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ three in series drive a 100 um gate
xlo_pc lo_on hold lo_mid2 vdd sky130_fd_pr__pfet_01v8 w=6 l=0.18 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ three in series drive a 100 um gate
xhi_na hi_on active_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum
xhi_nb hi_on level_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum
xhi_nc hi_on hold vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum
xhi_pa hi_mid1 active_b vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.18 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ as the lo gate
xhi_pb hi_mid2 level_b hi_mid1 vdd sky130_fd_pr__pfet_01v8 w=6 l=0.18 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ as the lo gate
xhi_pc hi_on hold hi_mid2 vdd sky130_fd_pr__pfet_01v8 w=6 l=0.18 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ as the lo gate
xdump_na dump_on active_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum
xdump_nb dump_on hold vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum
xdump_pa dump_mid active_b vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.18 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ two in series
xdump_pb dump_on hold dump_mid vdd sky130_fd_pr__pfet_01v8 w=4 l=0.18 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ two in series

* force string, level picks the bottom switch so that no switch sits at the force tap
xforce_top vdd force vss sky130_fd_pr__res_high_po w=0.35 l={top_length} m=42 mult=42 $ 150 ohm source resistance at the tap
xforce_mid force lo_end vss sky130_fd_pr__res_high_po w=0.35 l={mid_length} m=32 mult=32 $ less the lo switch drop
xforce_step lo_end hi_end vss sky130_fd_pr__res_high_po w=0.35 l={step_length} m=115 mult=115 $ units near 10 um, as the others
xlo_switch lo_end lo_on vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 m=10 mult=10 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 8 ohm, 3 mA
xhi_switch hi_end hi_on vss vss sky130_fd_pr__nfet_01v8 w={hi_finger} l=0.15 m=10 mult=10 ad={hi_finger*0.29} as={hi_finger*0.29} pd={2*(hi_finger+0.29)} ps={2*(hi_finger+0.29)} $ scaled so both levels move alike with switch drop

* x+ and x- regulation
* an amplifier holds each selected output at x_ratio vdd through a sense line that carries no signal current, and
* drives a pmos that feeds the pad bus or the dump against a fixed sink, so that neither the pad gate and the
* tester's source nor the dump gate moves an output between the two forced levels
xamp_off amp_off dump_on vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum
xamp_offp amp_off dump_on vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.18 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ l 0.18 for leakage at ff_hot
xbias_switch bias_top amp_off vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.18 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 10 uA only
xbias_r bias_top bias_n vss sky130_fd_pr__res_high_po w=0.35 l={bias_length} $ 10 uA at tt
xbias_diode bias_n bias_n vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ long for the sinks' output resistance
xbias_rest bias_n amp_off vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ keeps the sinks off

* sense switches of the seven states, kept here so that the mux keeps its ports
xsense1 xp1 xn1 xp_sense xn_sense sel1 vdd vss test_sense
xsense2 xp2 xn2 xp_sense xn_sense sel2 vdd vss test_sense
xsense3 xp3 xn3 xp_sense xn_sense sel3 vdd vss test_sense
xsense4 xp4 xn4 xp_sense xn_sense sel4 vdd vss test_sense
xsense5 xp5 xn5 xp_sense xn_sense sel5 vdd vss test_sense
xsense6 xp6 xn6 xp_sense xn_sense sel6 vdd vss test_sense
xsense7 xp7 xn7 xp_sense xn_sense sel7 vdd vss test_sense

* reference at x_ratio times sense_ratio of vdd
xref_top vdd ref vss sky130_fd_pr__res_high_po w=0.35 l={ref_top_length} $ 250 kohm, 2.5 Mohm had not settled 0.7 us after a frame
xref_bottom ref ref_end vss sky130_fd_pr__res_high_po w=0.35 l={ref_bottom_length} $ same width as the sense dividers
xref_switch ref_end dump_on vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ carries 7 uA

* sense dividers bring the x level into the input range of the nmos pair
xxp_top xp_sense xp_mid vss sky130_fd_pr__res_high_po w=0.35 l={sense_top_length} $ 500 kohm, 3 uA through the sense switch
xxp_bottom xp_mid vss vss sky130_fd_pr__res_high_po w=0.35 l={sense_bottom_length} $ 0.7 of the sense line, as the reference
xxp_speed xp_mid xp_sense sky130_fd_pr__cap_mim_m3_1 w=13.1 l=13.1 $ 0.35 pF, near 0.7/0.3 of the pair's gate, cancels the tap's pole
xxn_top xn_sense xn_mid vss sky130_fd_pr__res_high_po w=0.35 l={sense_top_length} $ as the x+ divider
xxn_bottom xn_mid vss vss sky130_fd_pr__res_high_po w=0.35 l={sense_bottom_length} $ as the x+ divider
xxn_speed xn_mid xn_sense sky130_fd_pr__cap_mim_m3_1 w=13.1 l=13.1 $ as xxp_speed

* pad side, the tester holds tpad at vdd
xpass pad pad_gate tpad vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5 m=16 mult=16 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ carries the sink plus x+, up to 200 uA
xpass_off pad_gate dump_on vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ pass off outside reads
xpad_sink pad bias_n vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 m=10 mult=10 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 100 uA at tt, above the largest x+ current
xpad_comp pad_gate pad sky130_fd_pr__cap_mim_m3_1 w=31 l=31 $ miller compensation on the pass gate

* dump side, dump rests at vdd outside reads
xdump_source dump dump_gate vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5 m=16 mult=16 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ as xpass
xdump_rest dump_gate amp_off vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ holds dump at vdd outside reads
xdump_sink dump bias_n vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 m=10 mult=10 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as xpad_sink
xdump_comp dump_gate dump sky130_fd_pr__cap_mim_m3_1 w=31 l=31 $ as xpad_comp

* precharge string, always on
xpre_top1 vdd pre_t1 vss sky130_fd_pr__res_high_po w=0.35 l={pre_top_length} $ 1.3 Mohm in all for 2 uA at ff_hot
xpre_top2 pre_t1 pre_t2 vss sky130_fd_pr__res_high_po w=0.35 l={pre_top_length} $ equal segments
xpre_top3 pre_t2 pre_t3 vss sky130_fd_pr__res_high_po w=0.35 l={pre_top_length} $ equal segments
xpre_top4 pre_t3 pre_t4 vss sky130_fd_pr__res_high_po w=0.35 l={pre_top_length} $ equal segments
xpre_top5 pre_t4 pre vss sky130_fd_pr__res_high_po w=0.35 l={pre_top_length} $ equal segments
xpre_bottom1 pre pre_b1 vss sky130_fd_pr__res_high_po w=0.35 l={pre_bottom_length} $ equal segments
xpre_bottom2 pre_b1 pre_b2 vss sky130_fd_pr__res_high_po w=0.35 l={pre_bottom_length} $ equal segments
xpre_bottom3 pre_b2 pre_b3 vss sky130_fd_pr__res_high_po w=0.35 l={pre_bottom_length} $ equal segments
xpre_bottom4 pre_b3 pre_b4 vss sky130_fd_pr__res_high_po w=0.35 l={pre_bottom_length} $ equal segments
xpre_bottom5 pre_b4 vss vss sky130_fd_pr__res_high_po w=0.35 l={pre_bottom_length} $ equal segments
.ends test_level_core
