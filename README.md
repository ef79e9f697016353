# Midlad

Midlad is a 5.75 MHz seventh-order elliptic anti-aliasing filter for the video ADC of a video decoder, on SKY130. A
single-ended video current of up to 100 uA peak enters, and a voltage leaves with a passband transresistance of 4
kOhm about mid-supply, loaded by the ADC's sampling capacitor. Seven identical current differencing
transconductance amplifiers (CDTA) simulate a doubly terminated LC ladder by operational simulation, with every
capacitor a grounded or bridging cap_mim_m3_1. A constant-gm bias with a 4-bit trim sets the transconductance g,
and a DC test mode lets a production tester read g on one pad and choose the trim code without an AC source. One
CDTA with its integrating capacitor (S2 with CL1) is drawn by a klayout.db script, checked clean in Magic and
netgen, and simulated from its extraction in every filter bench.

```
iin --> S1 --x+--> S2 --x+--> S3 --x+--> S4 --x+--> S5 --x+--> S6 --x+--> S7 --z7--> iv_out --> vout --> ADC
        <--x-- S2 <--x-- S3 <--x-- S4 <--x-- S5 <--x-- S6 <--x-- S7
         C1     CL1      C3     CL2      C5     CL3      C7        Cb1 z1-z3, Cb2 z3-z5, Cb3 z5-z7

iref, pd, trim[3:0] --> bias --> ig (trimmed), ii, igo, iamp, hold
test_en, sclk, sdata --> test_ctrl --> sel[7:1], level, active --> test_mux (one a state), test_level --> tpad
```

## Results

Figures from the CI run of `.ci/run` on a clean clone of commit 36af046 (2026-12-25, 1160 s on 8 cores), whose
verdict was SIGNOFF PASS for cdta_l1 and SIGNOFF OPEN for midlad and midlad_ss_high_vdd: every row that fails is in
signoff/pending.
The analog figures come from transistor-level schematics of the blocks, with S2 simulated from the extraction of
the drawn core (capacitance only), trimmed through the test mode at 27 C with the controller acting in ngspice, and
measured at the corner's temperature; the source column says "schematic" for these. model_agreement sets the
real-number model, with parameters from block runs at the same corner and code, against the transistor filter's
edge. The logic rows come from Icarus and from the controller routed by the stock OpenROAD flow. Every planted
fault was caught (three in midlad, one in cdta_l1).

| row | limit | tt | ss_cold | ff_hot | source, bench | status |
|---|---|---|---|---|---|---|
| edge_typical | 5.82 to 6.18 MHz | 6.049 | | | schematic, filter | met |
| transresistance | 3.6 to 4.4 kOhm | 4.009 | 3.818 | 4.387 | schematic, filter | met |
| passband | at most 0.3 dB | 0.079 | 0.085 | 0.078 | schematic, filter | met |
| passband_mismatch | at most 0.3 dB, 10 samples | 0.074 to 0.125 | | | schematic, filter | met |
| atten_8m | at least 38 dB | 69.6 | 51.1 | 49.9 | schematic, filter | met |
| atten_8m_stretch | at least 45 dB | 69.6 | 51.1 | 49.9 | schematic, filter | met (stretch) |
| edge_prediction | at most 3 % | 0.77 | 0.57 | 2.43 | schematic, filter | met |
| edge_mismatch | 5.82 to 6.18 MHz, 10 samples | 5.936 to 6.162 | | | schematic, filter | met |
| vout_mid | -50 to +50 mV | +86.2 | +18.8 | +230.1 | schematic, filter | pending (tt, ff_hot) |
| read_error | -0.5 to +0.5 % | -0.09 | -0.25 | -0.06 | schematic, filter | met |
| thd | at most 1 % | 0.93 | 1.35 | | schematic, thd | pending (ss_cold) |
| thd_code_up | at most 1 %, kept code plus one | 0.95 | | | schematic, thd_code | met |
| wakeup | at most 2 us | 0.85 | 0.75 | 1.11 | schematic, wakeup | met |
| power | at most 16 mW | 14.65 | | | schematic, power | met |
| pd_current | at most 10 uA | | | 7.41 | schematic, power | met |
| noise (stretch) | SNR at least 60 dB | 41.2 | 41.9 | 40.0 | schematic, noise (estimate from .noise) | missed (stretch) |
| stability | at least 50 deg | 63.2 | 66.8 | 58.4 | schematic, stability | met |
| startup | 0.98 to 1.02 | 1.000 | 1.000 | 1.000 | schematic, startup | met |
| g_matching | sigma(g)/g at most 0.7 %, mean of 10 samples | 0.354 | | | schematic, matching | met |
| cdta_loop_phase | -0.05 to +0.05 deg | -0.014 | +0.013 | -0.029 | schematic, cdta | met |
| cdta_phase_5m | within 0.03 deg | | +0.005 | | schematic, cdta | met |
| cdta_ratio | 0.998 to 1.002 | 1.0008 | 1.0010 | 0.9992 | schematic, cdta | met |
| cdta_loop_margin | at least 50 deg | 63.2 | 66.8 | 59.8 | schematic, stability (input loops in the chip) | met |
| core_loop_phase (cdta_l1) | -0.05 to +0.05 deg | -0.014 | +0.020 | -0.036 | extraction, core | met |
| model_agreement | at most 2 % | 0.10 | 0.13 | 0.28 | model and schematic, model | met |
| logic_reset | 0 unknown outputs | 0 | | | RTL, logic | met |
| logic_bench | 0 failures | 0 | | | RTL and model, logic (Icarus) | met |
| flow_setup | at least 0 ns | 77.811 | | | routed layout, flow (slow and fast Liberty, 5 % derate) | met |
| flow_hold | at least 0 ns | 0.229 | | | routed layout, flow | met |
| flow_routing | 0 violations | 0 | | | routed layout, flow | met |

signoff/midlad_ss_high_vdd.toml holds the crossing of slow devices with the top of the supply and the cold end
(ss, 1.98 V, 0 C, resistors and MIM high), trimmed at 27 C as at the locked corners:

| row | limit | ss_cold_high_vdd | source, bench | status |
|---|---|---|---|---|
| passband | at most 0.3 dB | 0.233 | schematic, filter | met |
| cdta_phase_5m | within 0.03 deg | +0.114 | schematic, cdta | pending |

Two rows of the specification are missed at the locked corners, THD at ss_cold and vout at rest. At ss_cold_high_vdd
the passband to 5.0 MHz is 0.233 dB (code 9, edge 5.50 MHz). Most of it is a droop of z7 over the top of the band,
since the sum of the x+ and x- phases that each ladder loop sees rises by 0.19 degree from 1.62 to 1.98 V at ss and 0
C; iv_out's reference divider is 3.1 kOhm, so that its pair's source, which reaches the reference through the gate,
no longer adds a loss of about 0.1 dB at 5 MHz at every corner (design notes, Passband at slow devices and the top of
the supply). The cdta bench's x+ phase error at 5 MHz is +0.114 degree there, a step with supply that cancels in the
loop sum, and that row is open. At the crossing of fast devices, 1.62 V and 85 C the passband is 0.285 dB, where z7
rises 0.341 dB at 5.0 MHz (doc/crossings.rst, make crossings on 8b469d0). THD at 2 MHz is 1.35 % at ss_cold (H2 1.29
%, H3 0.16 %, code 11) and 0.93 % at tt (H3 0.85 %, code 6), and 0.95 % at tt with the code one above the kept one. A
trace of the transients (doc/design_notes.rst, Low-threshold pair) puts H2 at ss_cold in the units' outputs, from the
tail's conductance, which modulates the pair's g at the 0.21 V of drain-source voltage that 1.62 V leaves the tail;
the attempts behind the row are listed in signoff/pending. The unit's own figures (cdta bench) are THD of x+ 0.23,
0.26 and 0.20 % and of x- 0.30, 0.49 and 0.23 % at tt, ss_cold and ff_hot against the plan's 0.15 %, a current of
1021, 991 and 1051 uA, and a tail margin of at least 81 mV at both ends of the swing. vout at rest misses at tt and
ff_hot, from each unit's common-mode output current through the replica-biased loads. The band edge lies 0.86 % below
the prototype's at a given read at tt, so every ladder capacitor is drawn 0.9914 times its synthesised value (design
notes, Trim aim), which puts the typical edge at 6.049 MHz and the ten samples at 5.936 to 6.162 MHz. The read error
is met at every corner. The stability row is the worst of fifteen loops: iv_out's (68.0, 73.6 and 58.4 deg at tt,
ss_cold and ff_hot), the test level's pad and dump loops (67.7 and 66.3 deg at tt, 76.7 and 76.0 deg at ss_cold, 66.1
and 64.7 deg at ff_hot), and the p and n input loops of the six schematic units, each broken at its gate inside the
trimmed chip. Each input's compensation capacitor has 5 kOhm in series, a zero near 250 MHz, since the 1 pF that the
ladder puts on each p input left those loops 38 deg without it. The least input loop has 63.2, 66.8 and 59.8 deg
(S3's or S1's p input), and S7's two loops, whose n input carries its own x+, at least 77.5, 81.8 and 72.7 deg.
pd_current at ff_hot is 7.41 uA, since clamps hold the ig and ii lines at vss in power-down; the power bench lists
its paths, led by the test level's precharge string (1.89 uA) and the seven z-reference dividers (0.54 uA each). The
noise is 2.43 mV rms at tt, led by the replica tails (1.66 mV) and loads (0.73 mV), against a thermal floor of the
ladder of 147 uV (65.6 dB, bench/noise_floor.py). The drawn core cdta_l1 measures 232.9 by 198.9 um (46325 um2) and
is clean in KLayout's and Magic's DRC and in netgen's LVS. Its row core_loop_phase comes from the run of
signoff/cdta_l1.toml in the same CI, on the extraction. The cdta rows come from one unit's schematic at ig = 50 uA,
except cdta_loop_margin, which is the least input loop of the chip.

This CI run took 1160 s on an 8-core AMD EPYC (family 25). The spec check of midlad took 677 s, and its runs' times,
read from their folders' file times, add up to about 73 min, led by the thd bench at tt (322 s) and the filter run of
mismatch sample 10 (290 s). The spec check of midlad_ss_high_vdd took 144 s. Against the CI run of 6c9e4af, before
the divider changed, the passband is 0.05, 0.07 and 0.02 dB lower at tt, ss_cold and ff_hot, power is 0.15 mW higher,
THD, vout at rest, the read and the stability margins are the same to the printed digits, and wake-up at ff_hot is
1.11 against 0.97 us. Copies of the wakeup bench's deck at ff_hot on both circuits give the same vout from 0.3 us
after wake to within 0.1 mV, and a wobble of vout that reaches the 1 % band (12.2 mV) 1.11 us after wake crosses it
by 0.07 mV on the new circuit and stays 0.01 mV inside it on the old. The crossings are recorded in
doc/crossings.rst.

![Transresistance after trim at the three corners](doc/plots/response.png)

The plot is drawn by doc/plot_response.py from the AC files of that run. doc/plot_datasheet.py draws the
datasheet's THD spectrum and wake-up plots from the same run.

![Layout of cdta_l1](doc/plots/cdta_l1.png)

The layout plot is drawn by doc/plot_layout.py from the GDS that `make layout` writes.

## Layout of the sources

| path | contents |
|---|---|
| circuit/ | one subcircuit a block (cdta, bias, iv_out, test_mux, test_level), the drawn core's schematic cdta_l1, the top level midlad.spice, the ladder synthesis and its generated values |
| layout/ | cdta_l1.py, the klayout.db script that draws the core (one cdta with CL1) |
| rtl/ | the test controller (test_ctrl.sv), its cosimulation wrapper and build |
| model/ | ladder.sv, the real-number SystemVerilog model of the ladder |
| flow/ | the controller's run through the stock OpenROAD flow on sky130hd: its configuration, SDC, script, timing script and report reader |
| bench/ | ngspice decks, the command benches with the tester's trim search, the model bench with its parameter extraction and the model's testbench, the controller's testbench around the model, the long sweeps on the model, the measurements, the crossing corners, the distortion trace that is run by hand on a thd run folder, and the ladder's thermal noise floor |
| signoff/ | the three signoff configurations (midlad of kind models, cdta_l1 of kind analog, midlad_ss_high_vdd of kind models at one crossing), the locked limits and the pending list |
| tests/ | the project's own tests, their cases and planted faults |
| doc/ | datasheet, design review, design notes, crossing runs, the model's long sweeps, plots and their generators |

## Use

Sign-off is judged by `signoff`, a tool that the project needs and that is installed on the build machines
(`signoff help`). Only a run whose last line is SIGNOFF PASS is signed off. signoff/pending lists every row and
part that is not met or not built yet, with its best figure.

Set up and run the main job, the filter bench at the typical corner (trim through the test mode, then AC):

    make filter

Run the tests (the measurements, the trim search, the ladder values, the model's parameter extraction and its
nominal edge, the flow's report reader and the controller's testbench):

    make test

`make layout` draws the core into build/gds, `make signoff` runs the whole sign-off of midlad, and `.ci/run` does
everything that CI does, every configuration included. `make crossings` runs the filter and the block benches at
the four crossings of doc/crossings.rst, and `make model-sweeps` the model's long sweeps of doc/model_sweeps.rst,
both outside CI. The model bench and the sweeps compile the model with Verilator, and the controller's testbench
runs it in Icarus. The datasheet is doc/datasheet.rst. The Python packages that the benches import are listed in
requirements.txt.
