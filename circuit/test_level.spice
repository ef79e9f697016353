.subckt test_level active level hold force dump pre vdd vss

* ratios of vdd, z_ratio must equal the ratio of the cdta's own z divider
.param z_ratio = 0.70
.param force_step = 0.03
.param dump_ratio = 0.85

* string totals, res_high_po w=0.35 as head_ohm plus sheet_ohm per um, switch drops at tt
.param force_total = 600
.param dump_total = 1560
.param pre_total = 1.3e6
.param head_ohm = 718.3
.param sheet_ohm = 994.9
.param switch_ohm = 7.7
.param dump_switch_ohm = 9.6

.param lo_ratio = {z_ratio - force_step}
.param hi_ratio = {z_ratio + force_step}
.param step_ohm = {(hi_ratio - lo_ratio) / (1 - hi_ratio) * force_total}
.param switch_scale = {(1 - lo_ratio) * (force_total + step_ohm) / ((1 - hi_ratio) * force_total)}
.param top_length = {((1 - lo_ratio) * force_total * 42 - head_ohm) / sheet_ohm - 0.247}
.param mid_length = {((lo_ratio * force_total - switch_ohm) * 32 - head_ohm) / sheet_ohm - 0.247}
.param step_length = {((step_ohm - switch_ohm * (switch_scale - 1)) * 115 - head_ohm) / sheet_ohm - 0.247}
.param hi_finger = {10 / switch_scale}
.param dump_top_length = {((1 - dump_ratio) * dump_total * 6 - head_ohm) / sheet_ohm - 0.247}
.param dump_bottom_length = {((dump_ratio * dump_total - dump_switch_ohm) * 8 - head_ohm) / sheet_ohm - 0.247}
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

* dump string, its top always on, so that dump rests at vdd and never floats while no state is selected
xdump_top vdd dump vss sky130_fd_pr__res_high_po w=0.35 l={dump_top_length} m=6 mult=6 $ 200 ohm source, since x- moving against it takes 0.7 % off a read at 0.8 kohm
xdump_bottom dump dump_end vss sky130_fd_pr__res_high_po w=0.35 l={dump_bottom_length} m=8 mult=8 $ less the switch drop
xdump_switch dump_end dump_on vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 m=20 mult=20 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 10 ohm, 1.2 mA in test mode only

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
.ends test_level
