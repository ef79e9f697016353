.subckt test_mux xp xn xpl xnl z p n force dump pre tpad sel hold pd vdd vss

* control inverters
xsel_n selb sel vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives 30 um of access gates
xsel_p selb sel vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.18 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ l 0.18, 0.15 leaks 100x more at ff_hot
xhold_n holdb hold vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ light load, slow edge is fine
xhold_p holdb hold vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.18 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ l 0.18 for leakage
xpd_n pdb pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ precharge gate only
xpd_p pdb pd vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ l 0.18 for leakage

* series gates open while selected or held
xclosed_na closed sel vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum
xclosed_nb closed hold vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum
xclosed_pa closed_mid sel vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.18 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ stacked pair
xclosed_pb closed hold closed_mid vdd sky130_fd_pr__pfet_01v8 w=4 l=0.18 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ stacked pair
xopen_n open closed vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives 120 um of series gates
xopen_p open closed vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.18 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ l 0.18 for leakage

* force enable, off while held
xnor_na force_on selb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum
xnor_nb force_on hold vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum
xnor_pa nor_mid selb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.18 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ stacked pair, twice the inverter width
xnor_pb force_on hold nor_mid vdd sky130_fd_pr__pfet_01v8 w=4 l=0.18 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ stacked pair, twice the inverter width
xforce_inv_n force_onb force_on vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives the force pfet gate only
xforce_inv_p force_onb force_on vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.18 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ l 0.18 for leakage

* series gates to the ladder
* x and the p inputs sit near vdd - 0.25 V, where an nfet gate has no overdrive, so the gates are pfets alone
xseries_p xp open xpl vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 m=6 mult=6 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ about 150 ohm at ss_cold, 210 uA
xseries_n xn open xnl vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 m=6 mult=6 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ as the x+ gate

* hold, each output back into its own unit's inputs
* near zero current once z has settled, so the size only sets how fast x follows during the settling
xhold_xp xp holdb n vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 m=2 mult=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
xhold_xn xn holdb p vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 m=2 mult=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
* ties x+ to x- in power-down, so that both inputs of the unit sit alike and their leakage into z cancels,
* which kept the precharge level 11 mV high at ff_hot
xtie xp pdb xn vdd sky130_fd_pr__pfet_01v8 w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58

* test access
xpad_p xp selb tpad vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 m=6 mult=6 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ about 150 ohm, inside the x+ regulation
xdump_p xn selb dump vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ dump sits at the x level
xforce_n z force_on force vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 m=2 mult=2 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ helps at ff_hot only, z is near 0.6 vdd
xforce_p z force_onb force force sky130_fd_pr__pfet_01v8 w=10 l=0.18 m=30 mult=30 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ own well on force for vth, l 0.18 and 300 um for about 50 ohm at ss_cold, since the stray z current through it shortens the read step
* precharge in power-down only, so that no z node is tied to another while the units settle on their own loops
xpre_n z pd pre vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ carries leakage only
xpre_p z pdb pre vdd sky130_fd_pr__pfet_01v8 w=4 l=0.25 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ carries leakage only, l 0.25 for leakage
.ends test_mux
