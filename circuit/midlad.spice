* midlad top level: seven cdta states of the elliptic ladder, bias, test mode and output stage
.include ladder_values.spice

* z node capacitance taken off each integrating capacitor: the cdta's own 0.23 pF at tt (its bench, cz_pf),
* 0.17 pF of test_mux and the 60 fF wire estimate below
.param cz_unit = 0.455p
* the drawn ladder's capacitors are the synthesised ones times ladder_scale: at a given read the transistor filter's
* edge lies 0.86 % below the prototype's at tt (filter bench, edge_pred_err_pct, CI run of b325b2e), and the scale
* takes it up so that the aim of 1.01 g0 gives 6.00 MHz; cl1 inside cdta_l1 carries the same scale
.param ladder_scale = 0.9914
* mim unit: 2 fF/um2 on (w + 0.15 um)(l + 0.15 um), square plates
.param mim_ca = 2e-15
.param mim_dw = 0.15
* the kit's mim has no bottom plate, so metal3 to substrate is added as a wire load: 12.4 aF/um2 and 41 aF/um of
* edge (magic's extraction rules) on the drawn plate
.param m3_area_ca = 12.4e-18
.param m3_edge_ca = 41e-18
.param cb1_side = {sqrt(ladder_scale*cb1_nom/mim_ca)-mim_dw}
.param cb2_side = {sqrt(ladder_scale*cb2_nom/mim_ca)-mim_dw}
.param cb3_side = {sqrt(ladder_scale*cb3_nom/mim_ca)-mim_dw}
.param cb1_plate = {m3_area_ca*cb1_side*cb1_side + m3_edge_ca*4*cb1_side}
.param cb2_plate = {m3_area_ca*cb2_side*cb2_side + m3_edge_ca*4*cb2_side}
.param cb3_plate = {m3_area_ca*cb3_side*cb3_side + m3_edge_ca*4*cb3_side}

.subckt midlad iin iref pd trim0 trim1 trim2 trim3 test_en sclk sdata tpad vout vdd vss

* bias and trim
xbias iref pd trim0 trim1 trim2 trim3 ig1 ig2 ig3 ig4 ig5 ig6 ig7 ii1 ii2 ii3 ii4 ii5 ii6 ii7 igo iamp hold vdd vss bias

* ladder states, p and n routing of the operational simulation
x1 iin n1 z1 xp1 xn1 ig1 ii1 vdd vss cdta
* s2 is the drawn core, with cl1 inside it
x2 p2 n2 z2 xp2 xn2 ig2 ii2 vdd vss cdta_l1
x3 p3 n3 z3 xp3 xn3 ig3 ii3 vdd vss cdta
x4 p4 n4 z4 xp4 xn4 ig4 ii4 vdd vss cdta
x5 p5 n5 z5 xp5 xn5 ig5 ii5 vdd vss cdta
x6 p6 n6 z6 xp6 xn6 ig6 ii6 vdd vss cdta
x7 p7 n7 z7 xp7 xn7 ig7 ii7 vdd vss cdta

* series gates and test access, x+ to the next p, x- to the previous p, both into the own unit while held
xm1 xp1 xn1 p2 iin z1 iin n1 force dump pre pad_bus sel1 hold pd vdd vss test_mux
xm2 xp2 xn2 p3 iin z2 p2 n2 force dump pre pad_bus sel2 hold pd vdd vss test_mux
xm3 xp3 xn3 p4 p2 z3 p3 n3 force dump pre pad_bus sel3 hold pd vdd vss test_mux
xm4 xp4 xn4 p5 p3 z4 p4 n4 force dump pre pad_bus sel4 hold pd vdd vss test_mux
xm5 xp5 xn5 p6 p4 z5 p5 n5 force dump pre pad_bus sel5 hold pd vdd vss test_mux
xm6 xp6 xn6 p7 p5 z6 p6 n6 force dump pre pad_bus sel6 hold pd vdd vss test_mux
xm7 xp7 xn7 n7 p6 z7 p7 n7 force dump pre pad_bus sel7 hold pd vdd vss test_mux

* integrating capacitors, lower plates on vss; z3 and z5 also carry the lower plates of the bridges
xc1 z1 vss sky130_fd_pr__cap_mim_m3_1 w={sqrt((ladder_scale*c1_nom-cz_unit)/mim_ca)-mim_dw} l={sqrt((ladder_scale*c1_nom-cz_unit)/mim_ca)-mim_dw}
xc3 z3 vss sky130_fd_pr__cap_mim_m3_1 w={sqrt((ladder_scale*c3_nom-cz_unit-cb1_plate-cb2_plate)/mim_ca)-mim_dw} l={sqrt((ladder_scale*c3_nom-cz_unit-cb1_plate-cb2_plate)/mim_ca)-mim_dw}
xcl2 z4 vss sky130_fd_pr__cap_mim_m3_1 w={sqrt((ladder_scale*cl2_nom-cz_unit)/mim_ca)-mim_dw} l={sqrt((ladder_scale*cl2_nom-cz_unit)/mim_ca)-mim_dw}
xc5 z5 vss sky130_fd_pr__cap_mim_m3_1 w={sqrt((ladder_scale*c5_nom-cz_unit-cb3_plate)/mim_ca)-mim_dw} l={sqrt((ladder_scale*c5_nom-cz_unit-cb3_plate)/mim_ca)-mim_dw}
xcl3 z6 vss sky130_fd_pr__cap_mim_m3_1 w={sqrt((ladder_scale*cl3_nom-cz_unit)/mim_ca)-mim_dw} l={sqrt((ladder_scale*cl3_nom-cz_unit)/mim_ca)-mim_dw}
xc7 z7 vss sky130_fd_pr__cap_mim_m3_1 w={sqrt((ladder_scale*c7_nom-cz_unit)/mim_ca)-mim_dw} l={sqrt((ladder_scale*c7_nom-cz_unit)/mim_ca)-mim_dw}

* bridging capacitors between adjacent node-voltage states, top plate first
* each lower plate (the second terminal, metal3) goes on the node with the larger integrating capacitor, where its
* substrate capacitance, which does not follow the mim corners, is the smaller share; cb3 on z7 would be 1.5 % of c7
xcb1 z1 z3 sky130_fd_pr__cap_mim_m3_1 w={cb1_side} l={cb1_side}
xcb2 z5 z3 sky130_fd_pr__cap_mim_m3_1 w={cb2_side} l={cb2_side}
xcb3 z7 z5 sky130_fd_pr__cap_mim_m3_1 w={cb3_side} l={cb3_side}

* test mode
xlevel active level hold force dump pre pad_bus tpad xp1 xp2 xp3 xp4 xp5 xp6 xp7 xn1 xn2 xn3 xn4 xn5 xn6 xn7 sel1 sel2 sel3 sel4 sel5 sel6 sel7 vdd vss test_level
xctrl test_en sclk sdata sel1 sel2 sel3 sel4 sel5 sel6 sel7 level active vdd vss test_ctrl_a

* output stage
xout z7 vout igo iamp pd vdd vss iv_out

* estimated wire loads: 40 fF on each p net, 20 fF on each x net and on each n net to its own mux, 60 fF on each
* z net, 30 fF on bias lines, and the bridges' lower plates. s2's own wiring comes from its extraction.
cw_p1 iin vss 40f
cw_p3 p3 vss 40f
cw_p4 p4 vss 40f
cw_p5 p5 vss 40f
cw_p6 p6 vss 40f
cw_p7 p7 vss 40f
cw_n7 n7 vss 40f
cw_n1 n1 vss 20f
cw_n2 n2 vss 20f
cw_n3 n3 vss 20f
cw_n4 n4 vss 20f
cw_n5 n5 vss 20f
cw_n6 n6 vss 20f
cw_x1 xp1 vss 20f
cw_x3 xp3 vss 20f
cw_x4 xp4 vss 20f
cw_x5 xp5 vss 20f
cw_x6 xp6 vss 20f
cw_x7 xp7 vss 20f
cw_y1 xn1 vss 20f
cw_y3 xn3 vss 20f
cw_y4 xn4 vss 20f
cw_y5 xn5 vss 20f
cw_y6 xn6 vss 20f
cw_y7 xn7 vss 20f
cw_z1 z1 vss 60f
cw_z3 z3 vss 60f
cw_z4 z4 vss 60f
cw_z5 z5 vss 60f
cw_z6 z6 vss 60f
cw_z7 z7 vss 60f
cw_cb1 z3 vss {cb1_plate}
cw_cb2 z3 vss {cb2_plate}
cw_cb3 z5 vss {cb3_plate}
cw_tpad tpad vss 200f
cw_pad_bus pad_bus vss 200f
cw_force force vss 150f
cw_pre pre vss 150f
cw_dump dump vss 150f
cw_g1 ig1 vss 30f
cw_g7 ig7 vss 30f
cw_i1 ii1 vss 30f
cw_i7 ii7 vss 30f
cw_out vout vss 50f
.ends midlad
