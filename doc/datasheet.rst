Midlad datasheet
================

Midlad is a seventh-order elliptic lowpass filter with 0.1 dB ripple to 5.75 MHz, built as transistor-level analog IP
on SKY130 for the anti-aliasing stage ahead of a video ADC. A single-ended video current enters and a voltage leaves
about mid-supply with a passband transresistance of 4 kOhm, so a 100 uA peak input gives 0.4 V peak at vout. The
filter is a doubly terminated LC ladder simulated by seven identical current differencing transconductance
amplifiers (CDTA), one for each reactive state, on cap_mim_m3_1 capacitors. A constant-gm bias with a 4-bit trim sets
the transconductance g of every unit, and a DC test mode lets a production tester read g on one pad and choose the
trim code without an AC source.

.. code-block:: text

   iin --> S1 --x+--> S2 --x+--> S3 --x+--> S4 --x+--> S5 --x+--> S6 --x+--> S7 --z7--> iv_out --> vout --> ADC
           <--x-- S2 <--x-- S3 <--x-- S4 <--x-- S5 <--x-- S6 <--x-- S7
            C1     CL1      C3     CL2      C5     CL3      C7        Cb1 z1-z3, Cb2 z3-z5, Cb3 z5-z7

   iref, pd, trim[3:0] --> bias --> ig (trimmed), ii, igo, iamp, hold
   test_en, sclk, sdata --> test_ctrl --> sel[7:1], level, active --> test_mux (one a state), test_level --> tpad

Each state integrates the difference of the currents into its p and n inputs on the capacitor of its z node, and
returns g times its z voltage on x+ to the next state and on x- to the previous one. S1 returns its own x- into its
p input and S7 its own x+ into its n input, which are the ladder's two terminations. The output stage senses z7 and
gives vout = vdd/2 + R_f g_o (v_z7 - v_ref). Its transresistance after the ladder is R_f g_o / (2 g), a resistor
ratio once g is trimmed.

Pins
----

==========  ==============  =========  ==============================  ==========================================
pin         type            direction  level                           limits
==========  ==============  =========  ==============================  ==========================================
iin         analog current  in         rests at the p-input level,     up to 100 uA peak; source impedance as the
                                       about 0.85 vdd                  preceding stage (200 kOhm, 0.3 pF)
iref        analog current  in         pmos-mirror compliance          10 uA into the pin
pd          digital         in         vdd logic                       high: every current off, below 10 uA
trim[3:0]   digital         in         vdd logic                       static; code 0 to 15
test_en     digital         in         vdd logic                       low: normal filter, test registers cleared
sclk        digital         in         vdd logic                       at most 10 MHz
sdata       digital         in         vdd logic                       sampled on rising sclk
tpad        analog current  in/out     held by the tester at vdd       through at most 100 Ohm; idle outside reads
vout        analog voltage  out        vdd/2, 0.4 V peak full scale    ADC sampling network (2 pF MIM behind a
                                                                       transmission gate, 27 MHz)
vdd, vss    supply                     1.8 V                           1.62 to 1.98 V
==========  ==============  =========  ==============================  ==========================================

Default conditions
------------------

Figures hold at the three corners below, after the trim search at 27 C with the code then held at the corner's
temperature. The input comes through 200 kOhm and 0.3 pF returned to the p-input level, the reference from a pmos
mirror, every digital pin through 1 kOhm, and vout drives the ADC's sampling network.

========  =======  ======  ========  ==================
corner    process  vdd     temp      resistors and MIM
========  =======  ======  ========  ==================
tt        tt       1.80 V  27 C      typical
ss_cold   ss       1.62 V  0 C       high
ff_hot    ff       1.98 V  85 C      low
========  =======  ======  ========  ==================

Figures
-------

Every figure below comes from the CI run of commit 36af046 (.ci/run on a clean clone, 1160 s on 8 cores). Source
says what was simulated. Schematic means transistor-level schematics of every block with S2 simulated from the
extraction of its drawn core (capacitance only) and the other units with estimated wire loads, which is how every
filter bench runs. Extraction means the drawn core alone, and model means the real-number model with parameters
taken from block runs at the same corner.

================================  ==================  ==========  =========  ==========  ==================
figure                            limit               tt          ss_cold    ff_hot      source, bench
================================  ==================  ==========  =========  ==========  ==================
band edge after trim              5.82 to 6.18 MHz    6.049       5.437      6.550       schematic, filter
                                  (tt)
transresistance at 100 kHz        3.6 to 4.4 kOhm     4.009       3.818      4.387       schematic, filter
passband deviation to 5.0 MHz     at most 0.3 dB      0.079       0.085      0.078       schematic, filter
passband, 10 mismatch samples     at most 0.3 dB      0.074 to                           schematic, filter
                                                      0.125
edge, 10 mismatch samples         5.82 to 6.18 MHz    5.936 to                           schematic, filter
                                                      6.162
attenuation at 8 MHz              at least 38 dB      69.6        51.1       49.9        schematic, filter
stopband minimum, 8 to 100 MHz                        49.9        49.9       49.9        schematic, filter
edge predicted from the DC read   within 3 %          0.77        0.57       2.43        schematic, filter
trim code kept                                        6           11         1           schematic, filter
g read at 27 C                                        661.3 uS    655.2 uS   646.6 uS    schematic, filter
read against an isolated unit     within 0.5 %        -0.09       -0.25      -0.06       schematic, filter
vout at rest less vdd/2           within 50 mV        +86.2       +18.8      +230.1      schematic, filter
THD, 2 MHz, 100 uA peak           at most 1 %         0.93        1.35                   schematic, thd
H2 of that case                                       0.22        1.29                   schematic, thd
H3 of that case                                       0.85        0.16                   schematic, thd
THD, 2 MHz, kept code plus one    at most 1 %         0.95                               schematic, thd_code
THD, 5.75 MHz, 100 uA peak                            1.82        0.83                   schematic, thd
wake-up to 1 %                    at most 2 us        0.85        0.75       1.11        schematic, wakeup
power                             at most 16 mW       14.65                  17.56       schematic, power
power-down current                at most 10 uA       5.72                   7.41        schematic, power
output noise to 5.75 MHz          estimate            2.43 mV     2.25 mV    2.81 mV     schematic, noise
                                                                                         (.noise)
SNR to 0.28 V rms (stretch)       at least 60 dB      41.3        41.9       40.0        schematic, noise
                                                                                         (.noise)
phase margin, worst of iv_out,    at least 50 deg     63.2        66.8       58.4        schematic, stability
the two test-level loops and
the units' input loops
bias start-up, settled ratio      0.98 to 1.02        1.000       1.000      1.000       schematic, startup
sigma(g)/g between units          at most 0.7 %       0.354                              schematic, matching
                                                      (mean)
cdta loop phase at 5 MHz          within 0.05 deg     -0.014      +0.013     -0.029      schematic, cdta
cdta x+ phase error at 5 MHz      within 0.03 deg                 +0.005                 schematic, cdta
cdta x- to x+ ratio               0.998 to 1.002      1.0008      1.0010     0.9992      schematic, cdta
least input loop phase margin     at least 50 deg     63.2        66.8       59.8        schematic, stability
in the chip
cdta current                                          1021 uA     991 uA     1051 uA     schematic, cdta
cdta THD of x+, 2 MHz                                 0.23        0.26       0.20        schematic, cdta
cdta THD of x-, 2 MHz                                 0.30        0.49       0.23        schematic, cdta
drawn core loop phase at 5 MHz    within 0.05 deg     -0.014      +0.020     -0.036      extraction, core
model band edge against the       within 2 %          0.10        0.13       0.28        model and schematic,
transistors                                                                              model
model band edge                                       6.055       5.444      6.569       model, model
controller testbench failures     0                   0                                  RTL and model, logic
unknown outputs after reset       0                   0                                  RTL, logic
controller setup slack, slow and  at least 0 ns       77.811                             routed layout, flow
fast Liberty, 5 % derate
controller hold slack             at least 0 ns       0.229                              routed layout, flow
detailed-route violations         0                   0                                  routed layout, flow
================================  ==================  ==========  =========  ==========  ==================

Power at ff_hot is printed for information; its limit applies at tt. The controller's rows have no process corner:
its testbench runs the RTL with the model at its nominal parameters, and the flow times its own slow and fast Liberty
corners. Where a figure misses its limit, it is listed as open in the project's pending list with its reason: THD at
2 MHz misses at ss_cold, vout at rest misses at tt and ff_hot, and the noise is a stretch figure that is printed
only. The band edge predicted from the 27 C read misses its 3 % at 85 C with typical devices and with slow devices,
as the pending list gives. At slow devices, 1.98 V and 0 C (resistors and MIM high, code 9) the passband to 5.0 MHz
is 0.233 dB, within its 0.3 dB, and the cdta's x+ phase error at 5 MHz is +0.114 deg against its 0.03 deg, which is
open (signoff/midlad_ss_high_vdd.toml, same CI run). The test level's pad loop has 67.7, 76.7 and 66.1 deg of phase
margin and its dump loop 66.3, 76.0 and 64.7 deg at tt, ss_cold and ff_hot, and iv_out's loop 68.0, 73.6 and 58.4
deg. Each unit's p and n inputs are regulated loops, broken at the common-gate device's gate inside the trimmed chip
for the six schematic units. Their compensation is 128 fF with 5 kOhm in series. The p inputs, which carry about 1 pF
of series gates and x nodes, have 63.2 to 64.4, 66.8 to 67.9 and 59.8 to 62.1 deg, the idle n inputs 100.6 to 100.9,
89.8 to 90.1 and 95.3 to 95.4 deg, and S7's two loops at least 77.5, 81.8 and 72.7 deg.

Trim
----

The trim mirror's binary-weighted fingers scale the ig current of every unit, and g follows ig less than linearly.
The tester's reads at 27 C in the CI run
of 36af046 (filter bench, g in uS, g0 = 650 uS):

========  ==========  ==========  ==========  ==========  ==========  ==========  ====
corner    code        g           code        g           code        g           kept
========  ==========  ==========  ==========  ==========  ==========  ==========  ====
tt        7           682.4       6           661.3       5           639.5       6
ss_cold   7           585.6       10          638.2       11          655.2       11
ff_hot    7           804.7       2           675.9       1           646.6       1
========  ==========  ==========  ==========  ==========  ==========  ==========  ====

One step moves g by 3.2 to 3.4 % at tt (0.033 g0), 2.7 % at ss_cold between codes 10 and 11 and 4.5 % at ff_hot
between codes 1 and 2. The tester's search reads g at code 7, moves to the code that the nominal line
g = k (0.70 + 0.04 code) implies, reads again, steps once toward the aim, and keeps the code whose read lies nearest
1.01 g0 (656.5 uS). Three reads at most are needed. Over the ten mismatch samples at tt the kept code is 4 to 7.

Test mode
---------

test_ctrl shifts sdata on rising sclk while test_en is high, MSB first. A frame has five bits, state[2:0] then
mode[1:0]. After the fifth bit the frame is copied to the output register, so the switches never see a partial
frame. test_en low clears both registers at once and the filter returns to normal operation.

=============  ======================================================
field          value
=============  ======================================================
state[2:0]     1 to 7 select S1 to S7, 0 selects none
mode[1:0]      01 force low, 10 force high, 00 and 11 select none
=============  ======================================================

A selected state's x+ goes to the pad bus and its x- to the dump, so that no ladder current returns to its z node,
and its z is forced to (0.70 -/+ 0.03) vdd. Two amplifiers in test_level hold x+ and x- at 0.85 vdd while a state
is selected. The x+ amplifier drives a PMOS from tpad into the pad bus against a fixed sink of about 100 uA, so the
pad current flows into the chip and is the sink current less the x+ current. Neither the tester's source nor the
pad gate moves x+. A read of g takes these steps:

1. Hold tpad at vdd through the tester's source (at most 100 Ohm), raise test_en, and wait 50 ns.
2. Shift state 4, force low (10001) at 10 MHz, and average the pad current I_low over the last 0.3 us of the 1 us
   that follows the frame.
3. Shift state 4, force high (10010), and average I_high in the same way.
4. g = (I_high - I_low) / (0.06 vdd), with the pad current counted out of the chip. Drop test_en.

The predicted band edge is 5.992 MHz (g / g0) (C_nom / C_corner): the synthesised ladder's 5.940 MHz edge at g0, on
capacitors drawn 0.9914 times the synthesised ones, which take up the 0.86 % by which the transistor filter's edge
lies below the prototype's at tt.

Capacitor spread
----------------

The DC read sees g and not the capacitors, so the MIM spread moves the trimmed edge directly. cap_mim_m3_1 is
2 fF/um2 at nominal and moves by about +11.5 % and -11 % at the kit's cap corners. The table gives the model's edge
at each corner's kept code with every ladder capacitor scaled and g unchanged (model, ``make model-sweeps`` on
commit 1968695; doc/model_sweeps.rst). That run predates the low-threshold unit and the ladder's capacitor scale of
0.9914, and the sweeps were not run again on the circuit of the CI run above, so the table gives the spread's size
and not this circuit's edges.

========  ==========  ==========  ==========
corner    C x 0.885   C x 1.000   C x 1.115
========  ==========  ==========  ==========
tt        6.675 MHz   5.911 MHz   5.303 MHz
ss_cold   6.060 MHz   5.366 MHz   4.815 MHz
ff_hot    7.592 MHz   6.722 MHz   6.031 MHz
========  ==========  ==========  ==========

On the transistors (CI run of 36af046), the edge is 5.437 MHz at ss_cold with the MIM high and 6.550 MHz at ff_hot
with the MIM low, within the 5.13 to 7.09 MHz in which the passband and 8 MHz limits still hold on a lossless
ladder. At tt the MIM's spread alone moved the edge from 5.303 to 6.675 MHz in the model of commit 1968695.

Power-down and wake-up
----------------------

pd high turns every current off and disconnects iref, and the z nodes are held near their level from a precharge
divider. At ff_hot the power-down current is 7.41 uA (5.72 uA at tt). The precharge string takes 1.89 uA, each
unit's z-reference divider 0.54 uA, the rest of each unit about 0.17 uA, the bias block 0.22 uA and the test
level's dump source 0.12 uA (power bench, CI run of 36af046). Clamps in the bias block hold the ig and ii lines at
vss in power-down, so that the units' low-threshold tails and loads draw no current there. On pd falling, the bias
restarts, hold keeps each state on its own loop for 0.2 us more, and the ladder then closes near equilibrium. vout
is back within 1 % of its value before power-down in 0.75 to 1.11 us.

.. image:: plots/wakeup.png

Drawn core
----------

One CDTA with its integrating capacitor (S2 with CL1) is drawn by layout/cdta_l1.py. It measures 232.9 by 198.9 um
(46325 um2), is clean in KLayout's and Magic's DRC and in netgen's LVS, and every filter bench simulates its
extraction.

.. image:: plots/cdta_l1.png

Plots
-----

.. image:: plots/response.png

.. image:: plots/thd_spectrum.png

The third harmonic dominates at 2 MHz (-41 dB at tt), from the square-law pair of each unit's transconductor. At
ss_cold the second harmonic dominates (1.29 %), from the modulation of each unit's tail current through its
conductance at the 0.21 V of drain-source voltage that 1.62 V leaves it.

Estimates and later work
------------------------

Noise is an estimate from .noise on the schematic, integrated to 5.75 MHz. The output stage's 4 kOhm and the ADC's
sampling network are included, the ADC's own kT/C is not. The fifth-order all-pass group-delay equalizer is later
work and is not built. The power-down current excludes the leakage of the test controller's standard cells, which
is not simulated.
