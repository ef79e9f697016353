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

Figures from the CI run of `.ci/run` on a clean clone of commit 4165b3e (2026-12-23, 1463 s on 8 cores), whose
verdict was SIGNOFF PASS for cdta_l1 and SIGNOFF FAIL for midlad. The one failure is passband_mismatch, a row that
the first CI runs met: its ninth sample gives 0.345 dB. Every figure comes from transistor-level schematics of the
blocks, with S2 simulated from the extraction of the drawn core (capacitance only), trimmed through the test mode
at 27 C with the controller acting in ngspice, and measured at the corner's temperature. The real-number model is
not built.

| row | limit | tt | ss_cold | ff_hot | bench | status |
|---|---|---|---|---|---|---|
| edge_typical | 5.82 to 6.18 MHz | 6.050 | | | filter | met |
| transresistance | 3.6 to 4.4 kOhm | 3.993 | 3.823 | 4.125 | filter | met |
| passband | at most 0.3 dB | 0.147 | 0.215 | 0.102 | filter | met |
| passband_mismatch | at most 0.3 dB, 10 samples | 0.110 to 0.345 | | | filter | missed (one sample) |
| atten_8m | at least 38 dB | 68.1 | 50.9 | 48.5 | filter | met |
| atten_8m_stretch | at least 45 dB | 68.1 | 50.9 | 48.5 | filter | met (stretch) |
| edge_prediction | at most 3 % | 1.16 | 2.66 | 0.97 | filter | met |
| thd | at most 1 % | 1.31 | 1.98 | | thd | pending |
| wakeup | at most 2 us | 0.84 | 0.75 | 1.07 | wakeup | met |
| power | at most 16 mW | 13.36 | | | power | met |
| pd_current | at most 10 uA | | | 8.30 | power | met |
| noise (stretch) | SNR at least 60 dB | 40.2 | 41.0 | 38.6 | noise (estimate from .noise) | missed (stretch) |
| stability | at least 50 deg | 68.0 | 73.6 | 58.4 | stability | met |
| startup | 0.98 to 1.02 | 1.000 | 1.000 | 1.000 | startup | met |
| logic_reset | 0 unknown outputs | 0 | | | logic | met |
| edge_mismatch | 5.82 to 6.18 MHz, 10 samples | 5.97 to 6.34 | | | filter | pending |
| vout_mid | -50 to +50 mV | +85.8 | +34.6 | +275.6 | filter | pending |
| read_error | -0.5 to +0.5 % | -1.81 | -2.61 | -1.44 | filter | pending |
| cdta_loop_phase | -0.05 to +0.05 deg | +0.016 | +0.044 | -0.001 | cdta | met |
| cdta_ratio | 0.998 to 1.002 | 0.9994 | 1.0007 | 0.9982 | cdta | met |
| cdta_phase_5m | within 0.03 deg | | +0.151 | | cdta | pending |
| cdta_loop_margin | at least 50 deg | 61.9 | 61.4 | 64.6 | cdta | met |
| core_loop_phase (cdta_l1) | -0.05 to +0.05 deg | -0.025 | +0.004 | -0.047 | core, extracted | met |
| model_agreement, logic_bench, flow rows | | | | | | not built, pending |

The drawn core cdta_l1 measures 210.0 by 199.4 um (41870 um2) and is clean in KLayout's and Magic's DRC and in
netgen's LVS. Its row core_loop_phase comes from the run of signoff/cdta_l1.toml in the same CI, on the
extraction. The cdta rows come from one unit's schematic at ig = 25 uA. The crossings are recorded in
doc/crossings.rst, from the unit before the replica change of the design notes.

![Transresistance after trim at the three corners](doc/plots/response.png)

The plot is drawn by doc/plot_response.py from the AC files of that run.

![Layout of cdta_l1](doc/plots/cdta_l1.png)

The layout plot is drawn by doc/plot_layout.py from the GDS that `make layout` writes.

## Layout of the sources

| path | contents |
|---|---|
| circuit/ | one subcircuit a block (cdta, bias, iv_out, test_mux, test_level), the drawn core's schematic cdta_l1, the top level midlad.spice, the ladder synthesis and its generated values |
| layout/ | cdta_l1.py, the klayout.db script that draws the core (one cdta with CL1) |
| rtl/ | the test controller (test_ctrl.sv), its cosimulation wrapper and build |
| bench/ | ngspice decks, the command benches with the tester's trim search, the measurements, the crossing corners |
| signoff/ | the two signoff configurations (midlad of kind models, cdta_l1 of kind analog), the locked limits and the pending list |
| tests/ | the project's own tests, their cases and planted faults |
| doc/ | design review, design notes, crossing runs, plots and their generators |

## Use

Sign-off is judged by `signoff`, a tool that the project needs and that is installed on the build machines
(`signoff help`). Only a run whose last line is SIGNOFF PASS is signed off. signoff/pending lists every row and
part that is not met or not built yet, with its best figure.

Set up and run the main job, the filter bench at the typical corner (trim through the test mode, then AC):

    make filter

Run the tests (the measurements, the trim search, the ladder values and the controller's testbench):

    make test

`make layout` draws the core into build/gds, `make signoff` runs the whole sign-off of midlad, and `.ci/run` does
everything that CI does, both configurations included. `make crossings` runs the filter and the block benches at
the four crossings of doc/crossings.rst, outside CI. The Python packages that the benches import are listed in
requirements.txt.
