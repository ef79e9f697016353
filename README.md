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

Figures from the CI run of `.ci/run` on a clean clone of commit 3bd7cdb (2026-12-23, 2460 s on 8 cores), whose
verdict was SIGNOFF PASS for cdta_l1 and SIGNOFF OPEN for midlad: every row that fails is in signoff/pending.
The analog figures come from transistor-level schematics of the blocks, with S2 simulated from the extraction of
the drawn core (capacitance only), trimmed through the test mode at 27 C with the controller acting in ngspice, and
measured at the corner's temperature. model_agreement sets the real-number model, with parameters from block runs
at the same corner and code, against the transistor filter's edge. The logic rows come from Icarus and from the
controller routed by the stock OpenROAD flow. Every planted fault was caught (three in midlad, one in cdta_l1).

| row | limit | tt | ss_cold | ff_hot | bench | status |
|---|---|---|---|---|---|---|
| edge_typical | 5.82 to 6.18 MHz | 5.898 | | | filter | met |
| transresistance | 3.6 to 4.4 kOhm | 4.088 | 3.863 | 4.265 | filter | met |
| passband | at most 0.3 dB | 0.145 | 0.180 | 0.102 | filter | met |
| passband_mismatch | at most 0.3 dB, 10 samples | 0.107 to 0.159 | | | filter | met |
| atten_8m | at least 38 dB | 62.7 | 50.7 | 51.2 | filter | met |
| atten_8m_stretch | at least 45 dB | 62.7 | 50.7 | 51.2 | filter | met (stretch) |
| edge_prediction | at most 3 % | 0.57 | 0.02 | 0.04 | filter | met |
| thd | at most 1 % | 0.95 | 1.48 | | thd | pending (ss_cold) |
| thd_code_up | at most 1 %, kept code plus one | 1.46 | | | thd | pending |
| wakeup | at most 2 us | 0.86 | 0.75 | 0.96 | wakeup | met |
| power | at most 16 mW | 13.33 | | | power | met |
| pd_current | at most 10 uA | | | 9.41 | power | met |
| noise (stretch) | SNR at least 60 dB | 42.2 | 42.8 | 40.8 | noise (estimate from .noise) | missed (stretch) |
| stability | at least 50 deg | 66.3 | 73.6 | 58.4 | stability | met |
| startup | 0.98 to 1.02 | 1.000 | 1.000 | 1.000 | startup | met |
| logic_reset | 0 unknown outputs | 0 | | | logic | met |
| edge_mismatch | 5.82 to 6.18 MHz, 10 samples | 5.886 to 6.105 | | | filter | met |
| g_matching | sigma(g)/g at most 0.7 %, mean of 10 samples | 0.443 | | | matching | met |
| vout_mid | -50 to +50 mV | +72.8 | +34.2 | +225.4 | filter | pending (tt, ff_hot) |
| read_error | -0.5 to +0.5 % | -0.14 | -0.23 | -0.12 | filter | met |
| cdta_loop_phase | -0.05 to +0.05 deg | +0.019 | +0.041 | +0.005 | cdta | met |
| cdta_ratio | 0.998 to 1.002 | 0.9995 | 0.9997 | 0.9989 | cdta | met |
| cdta_phase_5m | within 0.03 deg | | +0.192 | | cdta | pending |
| cdta_loop_margin | at least 50 deg | 61.9 | 61.4 | 64.6 | cdta | met |
| core_loop_phase (cdta_l1) | -0.05 to +0.05 deg | -0.027 | -0.005 | -0.045 | core, extracted | met |
| model_agreement | at most 2 % | 0.21 | 0.20 | 0.37 | model | met |
| logic_bench | 0 failures | 0 | | | logic (Icarus, RTL and model) | met |
| flow_setup | at least 0 ns | 77.811 | | | flow (slow and fast Liberty, 5 % derate) | met |
| flow_hold | at least 0 ns | 0.229 | | | flow | met |
| flow_routing | 0 violations | 0 | | | flow | met |

The stability row is now the worst of three loops: iv_out's, and the test level's pad and dump loops, which have
67.7 and 66.3 deg at tt, 76.6 and 76.0 deg at ss_cold and 66.1 and 64.6 deg at ff_hot. The read error is met at
every corner since the force gate of each test_mux is a 300 um pfet at L = 0.18 um, and since the filter bench takes
the isolated unit's g at a tight solver tolerance. THD at 2 MHz is 0.95 % at tt (H3 0.89 %) and 1.48 % at ss_cold
(H2 1.39 %). A trace of the transients (doc/design_notes.rst, Sources of distortion) puts both in the units'
transconductors: H3 in the square-law pair, and H2 at ss_cold in the tail's conductance near the edge of
saturation. At tt with the code one above the kept one, THD is 1.46 %. Three tail sizes and six linearised
development units were tried, and none met the unit's budget (design notes, Tail sizes against H2 and Linearised
transconductor), so the unit is unchanged. pd_current at ff_hot (9.41 uA) has little room. The power bench lists
its paths, led by the test level's precharge string (1.84 uA) and the seven z-reference dividers (0.54 uA each).
The drawn core cdta_l1 measures 221.0 by 199.4 um (44063 um2) and is clean in KLayout's and Magic's DRC and in
netgen's LVS. Its row core_loop_phase comes from the run of signoff/cdta_l1.toml in the same CI, on the
extraction. The cdta rows come from one unit's schematic at ig = 50 uA. This CI run took 2460 s, against 2358 s
for fe89abe. It is bound by the simulations' CPU time (257 min in all), and the thd bench at tt, which now runs a
second 2 MHz case, is the longest single run (1211 s). The crossings are recorded in doc/crossings.rst.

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
| signoff/ | the two signoff configurations (midlad of kind models, cdta_l1 of kind analog), the locked limits and the pending list |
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
everything that CI does, both configurations included. `make crossings` runs the filter and the block benches at
the four crossings of doc/crossings.rst, and `make model-sweeps` the model's long sweeps of doc/model_sweeps.rst,
both outside CI. The model bench and the sweeps compile the model with Verilator, and the controller's testbench
runs it in Icarus. The datasheet is doc/datasheet.rst. The Python packages that the benches import are listed in
requirements.txt.
