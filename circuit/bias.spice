.subckt bias iref pd trim0 trim1 trim2 trim3 ig1 ig2 ig3 ig4 ig5 ig6 ig7 ii1 ii2 ii3 ii4 ii5 ii6 ii7 igo iamp hold vdd vss

* control inputs
* minimum inverters, logic only
xpdn pd_b pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpdp pd_b pd vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xb0n bit0_b trim0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xb0p bit0_b trim0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xb0an bit0 bit0_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xb0ap bit0 bit0_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xb1n bit1_b trim1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xb1p bit1_b trim1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xb1an bit1 bit1_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xb1ap bit1 bit1_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xb2n bit2_b trim2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xb2p bit2_b trim2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xb2an bit2 bit2_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xb2ap bit2 bit2_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xb3n bit3_b trim3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xb3p bit3_b trim3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xb3an bit3 bit3_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xb3ap bit3 bit3_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* constant-gm core
* narrow for a high overdrive, where mobility falls off with field as well as with temperature, which offsets the
* temperature slope of xr and holds the gm of a w=4 l=1 nfet at ig within 1 % over 0 to 85 c
xm1 core_n core_n vss vss sky130_fd_pr__nfet_01v8 w=1.35 l=1 ad=0.3915 as=0.3915 pd=3.28 ps=3.28
* four times m1
xm2 core_p core_n core_r vss sky130_fd_pr__nfet_01v8 w=1.35 l=1 m=4 mult=4 ad=0.3915 as=0.3915 pd=3.28 ps=3.28
* sets 25 ua at tt
xr core_r vss vss sky130_fd_pr__res_high_po w=0.35 l=5.72
* diode on the resistor side, since a pfet diode over m1 does not fit 1.62 v, and wide so that m2 keeps
* its vdsat under the high overdrive of m1
xm3 core_n core_p vdd vdd sky130_fd_pr__pfet_01v8 w=64 l=1 ad=18.56 as=18.56 pd=128.58 ps=128.58
xm4 core_p core_p vdd vdd sky130_fd_pr__pfet_01v8 w=64 l=1 ad=18.56 as=18.56 pd=128.58 ps=128.58

* start-up
* start is set by the supply edge through xcs or by pd, and cleared by the core current, so nothing flows once running
xcs vdd start sky130_fd_pr__cap_mim_m3_1 w=10 l=10
* small, charge only
xarm start pd_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* strong enough to pull core_p against m4
xkick core_p start kick vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xkicken kick pd_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* clears start once the core conducts, much faster than xcs couples
xsense start core_n vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* power-down clamps
* switches only
xoffp core_p pd_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xoffn core_n pd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xofft trim_n pd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xoffg ig_p pd_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xoffr ref_n pd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xoffq ref_p pd_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xoffc ok_core pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xoffe ok_ref pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* each ig and ii line to vss: the off trim and reference copies leak tens of nA at ff_hot, which held a line near
* 0.23 V in power-down and let each unit's tail and loads conduct ten times that; long, since they carry leakage only
xclamp_g1 ig1 pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xclamp_g2 ig2 pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xclamp_g3 ig3 pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xclamp_g4 ig4 pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xclamp_g5 ig5 pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xclamp_g6 ig6 pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xclamp_g7 ig7 pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xclamp_i1 ii1 pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xclamp_i2 ii2 pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xclamp_i3 ii3 pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xclamp_i4 ii4 pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xclamp_i5 ii5 pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xclamp_i6 ii6 pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xclamp_i7 ii7 pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* untrimmed copy for iv_out
* same as m4, 25 ua
xigo igo core_p vdd vdd sky130_fd_pr__pfet_01v8 w=64 l=1 ad=18.56 as=18.56 pd=128.58 ps=128.58

* trim mirror
* 47/51 of m4, so that code 7 gives 25 ua out
xtrim trim_n core_p vdd vdd sky130_fd_pr__pfet_01v8 w=58.98 l=1 ad=17.1042 as=17.1042 pd=118.54 ps=118.54

* input side, 39 units plus the segments of the zero bits
* long l units for matching at 0.5 ua each
xin trim_n trim_n vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 m=39 mult=39 ad=0.29 as=0.29 pd=2.58 ps=2.58
xin0 trim_n in0 vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 m=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xin1 trim_n in1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 m=2 mult=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xin2 trim_n in2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 m=4 mult=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xin3 trim_n in3 vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 m=8 mult=8 ad=0.29 as=0.29 pd=2.58 ps=2.58

* output side, 3 units a step over a base of 30
xout ig_p trim_n vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 m=30 mult=30 ad=0.29 as=0.29 pd=2.58 ps=2.58
xout0 ig_p out0 vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 m=3 mult=3 ad=0.29 as=0.29 pd=2.58 ps=2.58
xout1 ig_p out1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 m=6 mult=6 ad=0.29 as=0.29 pd=2.58 ps=2.58
xout2 ig_p out2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 m=12 mult=12 ad=0.29 as=0.29 pd=2.58 ps=2.58
xout3 ig_p out3 vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 m=24 mult=24 ad=0.29 as=0.29 pd=2.58 ps=2.58

* segment gate switches, carry no dc current
xsi0 in0 bit0_b trim_n vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsi0g in0 bit0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsi1 in1 bit1_b trim_n vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsi1g in1 bit1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsi2 in2 bit2_b trim_n vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsi2g in2 bit2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsi3 in3 bit3_b trim_n vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsi3g in3 bit3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xso0 out0 bit0 trim_n vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xso0g out0 bit0_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xso1 out1 bit1 trim_n vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xso1g out1 bit1_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xso2 out2 bit2 trim_n vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xso2g out2 bit2_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xso3 out3 bit3 trim_n vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xso3g out3 bit3_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* trimmed outputs
* 25 ua diode; l = 2 um and two fingers a copy give each unit 50 ua from 128 um2 at a 0.2 v overdrive,
* since this copy's vt mismatch goes straight into that unit's g (sigma(g) between units, design notes)
xgd ig_p ig_p vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=2 ad=9.28 as=9.28 pd=64.58 ps=64.58
xg1 ig1 ig_p vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=2 m=2 mult=2 ad=9.28 as=9.28 pd=64.58 ps=64.58
xg2 ig2 ig_p vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=2 m=2 mult=2 ad=9.28 as=9.28 pd=64.58 ps=64.58
xg3 ig3 ig_p vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=2 m=2 mult=2 ad=9.28 as=9.28 pd=64.58 ps=64.58
xg4 ig4 ig_p vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=2 m=2 mult=2 ad=9.28 as=9.28 pd=64.58 ps=64.58
xg5 ig5 ig_p vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=2 m=2 mult=2 ad=9.28 as=9.28 pd=64.58 ps=64.58
xg6 ig6 ig_p vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=2 m=2 mult=2 ad=9.28 as=9.28 pd=64.58 ps=64.58
xg7 ig7 ig_p vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=2 m=2 mult=2 ad=9.28 as=9.28 pd=64.58 ps=64.58

* reference mirror
* series switch opens iref in power-down
xiref iref pd_b ref_n vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* 2.5 ua a unit, four units for 10 ua
xr1 ref_n ref_n vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 m=4 mult=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xr2 ref_p ref_n vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 m=5 mult=5 ad=0.58 as=0.58 pd=4.58 ps=4.58
* near half a unit, so that the outputs give 25 ua at tt
xr3 ref_p ref_p vdd vdd sky130_fd_pr__pfet_01v8 w=15.55 l=1 ad=4.5095 as=4.5095 pd=31.68 ps=31.68
xi1 ii1 ref_p vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=1 ad=9.28 as=9.28 pd=64.58 ps=64.58
xi2 ii2 ref_p vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=1 ad=9.28 as=9.28 pd=64.58 ps=64.58
xi3 ii3 ref_p vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=1 ad=9.28 as=9.28 pd=64.58 ps=64.58
xi4 ii4 ref_p vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=1 ad=9.28 as=9.28 pd=64.58 ps=64.58
xi5 ii5 ref_p vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=1 ad=9.28 as=9.28 pd=64.58 ps=64.58
xi6 ii6 ref_p vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=1 ad=9.28 as=9.28 pd=64.58 ps=64.58
xi7 ii7 ref_p vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=1 ad=9.28 as=9.28 pd=64.58 ps=64.58
xiamp iamp ref_p vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=1 ad=9.28 as=9.28 pd=64.58 ps=64.58

* hold
* each detector sources about 3 ua and is loaded by about 1 ua drawn from the other reference, so either current missing keeps hold up
xhc1 ok_core core_p vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xhc2 ok_core ref_n vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
* held low while the start-up pulls on the core, then ramped by the core current, so hold falls 0.1 to 0.3 us after pd
xhcs ok_core start vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xhcc ok_core vss sky130_fd_pr__cap_mim_m3_1 w=18 l=18
xhr1 ok_ref ref_p vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xhr2 ok_ref core_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=10 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* ramps on 0.94 pF from the reference current, which holds over corners, so that hold falls about 0.2 us after
* the currents are up and each z has settled on its own loop
xhrc ok_ref vss sky130_fd_pr__cap_mim_m3_1 w=21.5 l=21.5

* hold is high unless pd is low and both detectors are up
xna1 hold_raw pd_b nand_a vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xna2 nand_a ok_core nand_b vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xna3 nand_b ok_ref vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xnp1 hold_raw pd_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xnp2 hold_raw ok_core vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xnp3 hold_raw ok_ref vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

xhb1n hold_n hold_raw vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xhb1p hold_n hold_raw vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* drives seven test_mux gates
xhb2n hold hold_n vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xhb2p hold hold_n vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends bias
