Design notes
============

Each entry is a design failure met while the blocks were brought up, with its cause and the fix that was made.
Unless an entry names a CI run, its figures come from the block's own bench (cdta, bias, iv_out, startup, test_mux
or filter), run outside CI on a development configuration at the corner that the entry names, or at tt where it
names none.

CDTA
----

NMOS input at 0.75 V
   An NMOS common-gate input near 0.75 V needed a gate near 1.6 V at ss_cold, and the NMOS pair drains at x had to
   sit above z less a threshold. The inputs are PMOS common-gate stages, with p, n and x near VDD - 0.25 V and the
   z rest level at 0.70 VDD.

Miller-compensated regulation loop
   The regulating amplifier's Miller current was drawn from p and cost 0.47 degree of lag in the p path. The loop
   now senses with a common-gate device, a diode and a 1:4 mirror, compensated by 128 fF from the drive node to
   ground.

Regulation loop margin
   The regulation loop crossed unity near 800 MHz with 8 to 18 degrees of margin. The 128 fF drive capacitor
   gives at least 57 degrees at every corner.

Lag in the p path
   The current source's output conductance and the sense device's gm, against the inductive input impedance,
   took quadrature current, about 0.2 degree. More source-drain headroom removed most of it, and a capacitor from
   z to x+ makes up the rest.

Tail common mode
   The tail's output conductance made g of x- 5 to 7 % larger than g of x+. The loads are biased from an
   eighth-scale replica that also sees z.

Replica phase
   The replica's own tail pole put quadrature current on both outputs, moving their phase by 0.3 degree across
   corners. The load bias is filtered by 1 MOhm and 2 pF.

Tail capacitance over corners
   A 435 um, L = 1 um tail near the edge of saturation changed its drain capacitance five-fold at ss_cold and
   detuned the z-to-tail lead capacitor. The tail is L = 0.5 um.

Reference bypass
   0.8 pF on the 130 kOhm reference divider let the pair's gate current move the reference, 0.1 degree on x+.
   The bypass is 2.4 pF.

Input level from a resistor drop
   An I R drop for the input level pushed the input current source into triode at the resistor corners. The level
   comes from the difference of two PMOS overdrives, and the replica takes its current from copies of the same
   load and mirror, which brought the level within 10 mV over corners.

Outputs apart above the replica's filter
   The replica that biases the loads was first filtered below 100 kHz. Above that the tail's common-mode current
   reached the outputs, so g of x- was 6 % above g of x+ at tt and 12 % at ss_cold. In the ladder each pair of
   states scales its successor by that ratio, so the gain to z7 fell by the cube of it: the transresistance dropped
   from 3.92 kOhm at DC to 3.30 kOhm at 100 kHz with a 1.5 dB step in the passband. The replica now drives the load
   gates directly, the outputs stay within 0.6 % at tt and 2 % at ss_cold, and the z-to-tail lead capacitor was cut
   from 0.55 pF to 53 fF to hold the sum of the x+ and x- phase errors near zero.

Replica tail below the main tail
   With the replica pair at the main pair's width, its drains sat at the load gates (0.47 V at ss_cold) while
   the main pair's drains sit at x (1.37 V). The replica tail then settled 17 mV below the main tail at ss_cold
   (0.153 against 0.170 V) and 15 mV below at tt, and its tail device, nearer the edge of saturation, returned more
   than its eighth of the common-mode current to the loads. g of x- fell below g of x+, with ratios of 0.980, 0.9966
   and 0.9971 at ss_cold, tt and ff_hot. The replica pair is 1.19 um wide, which puts the replica tail on the main
   tail, and the main pair is 1.06 um wide because g of x+ lost 0.5 % at ss_cold once the outputs matched. The
   ratios are then 1.0007, 0.9994 and 0.9982, g is within 0.6 % of its earlier value at every corner, and the loop
   phase at 5 MHz is +0.044, +0.016 and -0.001 degree (from +0.050, +0.021 and +0.003). The x+ phase error at
   5 MHz rose from 0.103 to 0.151 degree at ss_cold, and THD of x+ at 2 MHz from 0.52 to 0.71 %.
   In the filter bench the passband deviation at ss_cold fell from 0.574 to 0.137 dB, and it is 0.147 dB at tt
   and 0.102 dB at ff_hot. The wider replica also moves the outputs' DC balance, so vout rests 86 mV above VDD/2
   at tt, 29 mV at ss_cold and 276 mV at ff_hot, and the read error is -2.56, -3.13 and -1.93 %. On the extracted
   cdta_l1 the loop phase at 5 MHz is -0.025, +0.004 and -0.047 degree at tt, ss_cold and ff_hot.

Reference divider in power-down
   The z reference divider stays on in power-down, and at 3 uA a unit the seven units drew 21 uA against a
   10 uA limit for the chip. The divider is 3.7 MOhm, about 0.5 uA.

Open at the first full run
--------------------------

These were seen in the CI runs of commits c39b1e7 and 6b26264, which gave the same figures, and stay in
signoff/pending.

Wake-up
   After pd falls, vout rings by about 50 mV for 1.5 us before it settles, so wake-up takes 2.25 us at tt and
   2.69 us at ss_cold. While the cdtas start, their x currents reach the neighbouring z nodes, and the 1.3 MOhm
   precharge divider cannot hold those nodes at its level. A low-impedance precharge for the wake-up window is the
   intended fix.

Distortion
   THD at 2 MHz is 1.53 % at tt (H2 0.93 %, H3 1.17 %) and 5.1 % at ss_cold. The transconductor is a square-law
   class-A pair, and its tail sits at 0.17 V at ss_cold.

Read spread under mismatch
   In the ten mismatch samples the test-mode read of state 4 lies between 8 % below and 10 % above the g of a
   separate cdta, and the trimmed edge spreads from 5.69 to 6.39 MHz. The read sees one state only, so the mismatch
   between that state and the ladder's mean is trimmed in. No row holds the edge under mismatch, and the passband
   row under mismatch is met.

Bias and output stage
---------------------

Core PMOS headroom
   With W = 16 um, L = 2 um the core PMOS needed 1.3 to 1.37 V at ss_cold and left m2 about 0.15 V. They are
   W = 64 um, L = 1 um.

Temperature drift of g
   A plain constant-gm core moved the gm of the CDTA's devices by -3.9 % at 85 C. Subtracting a share of iref fixed
   tt only and widened the process spread to 0.81 to 1.22. m1 runs at a high overdrive instead, which cancels the
   resistor's slope for the output devices' current density. At ss with low resistors, 1.62 V and 85 C, m2 leaves
   saturation and the drift reaches -1.8 %.

Hold released early
   The start-up kick made the current detectors fire at 0.08 us, before ig settled. The core detector is held low
   while the start node is high and then ramps on 0.65 pF. The detector's sink from m1's gate outgrew its source
   once m1 was narrowed, and now has L = 10 um.

Output stage load and offset
   A PMOS mirror load on the output transconductor did not fit 1.62 V, so the pair folds into an NMOS mirror. Its
   offset was 26 to 45 mV from drain voltages 0.15 to 0.27 V apart, which L = 1 um, a resistor lifting the fold
   diode and a divider switched at its foot only brought down to 11 mV at worst.

Hold and wake-up
----------------

Figures in this section come from the wakeup bench after trim, or from the same transient at code 7 without trim
where an entry says so.

Precharge against starting units
   With the z nodes held only by the 1.3 MOhm precharge divider while the units started, wake-up took 2.25 us at
   tt, 2.69 us at ss_cold and 2.26 us at ff_hot (first CI run). While hold is high each test_mux now opens its
   series gates and returns x+ into the n input and x- into the p input of its own unit, so each z settles on its
   own loop at its zero-current level and no x node leaves its input's level. The precharge switches follow pd
   rather than hold, so that the shared pre node does not tie the z nodes together while they settle. Wake-up is
   0.85 us at tt, 0.58 us at ss_cold and 1.07 us at ff_hot.

Hold released with the currents
   The current detectors released hold 0.18 us after pd fell at tt and 0.10 us at ff_hot, while ii reached 1 % of
   its final value only at 0.14 us, so the ladder closed while the units' currents were still settling. A copy of
   the core current filling a 0.35 pF ramp after the detectors gave 0.13 us more at tt but only 0.08 us at ff_hot,
   where the core current is larger. A ramp filled by 1.6 uA from the reference mirror gave 0.20 to 0.21 us at
   every corner, but hold then hung on a node that a current source alone pulls up. The chip's operating point
   failed gmin and source stepping, and the transient that ngspice falls back on left the units' reference nodes
   3.6 mV off. The test-mode read at code 7 came out 0.7 % low (643.8 against 648.6 uS at tt) and the trim chose
   code 8. The reference detector itself now ramps on 0.94 pF, charged by the reference current, so hold falls
   0.34 us after pd at tt and 0.35 us at ss_cold and ff_hot, 0.20 to 0.22 us after ii settles (bias block alone),
   and the operating point converges again at tt and ff_hot.

Operating point with the series gates behind a logic gate
   The series gates open on a NOR of sel and hold. With it the chip's operating point fails gmin and source
   stepping at ss_cold, and the transient that ngspice falls back on leaves the units' reference nodes 4 mV off,
   which settle with their 1.9 us time constant during the first read. A NAND of the inverted signals failed alike.
   A pair of series gates, one on sel and one on hold, with eight fingers apiece, converged at code 0 but not once
   trimmed at tt and ss_cold, and it raised the series resistance to 255 Ohm and the capacitance on x+ from 121 to
   253 fF at ss_cold, which took the passband there from 0.67 to 0.81 dB (filter bench). The single gate on the
   NOR stays, and the operating point at ss_cold stays open.

Precharge level at ff_hot
   In power-down the hold gates put x+ on the n input and x- on the p input, and the two outputs leaked to
   different levels, so the inputs put unequal leakage on z. About 50 nA in all lifted the precharge node 11 mV
   above its tap at ff_hot, 13 mV above the units' zero-current level (code 7). A small gate now ties x+ to x- in
   power-down, so both inputs sit alike and their leakage into z cancels. The z nodes then rest in power-down
   within 6.0, 0.1 and 3.0 mV of the zero-current level at tt, ss_cold and ff_hot (code 7).

Output rest level
   The bench's 200 kOhm input source went to ground and drew 7.7 uA from the first p input, which held vout 27 mV
   lower at tt (code 7). It now returns to the p-input level through a bench source. vout then rests 47 mV above
   VDD/2 at tt, 64 mV below it at ss_cold and 239 mV above it at ff_hot. The output stage's own offset is 3.9, -1.3
   and 4.9 mV (iv_out bench). The rest comes from the z-node current balance of the units: each series-arm state
   (S2, S4, S6) lifts the z levels after it by 3.1 mV at tt and 34 mV at ff_hot (code 7), and the output stage
   multiplies the offset of z7 by 5.25. This stays open until the units' current balance is within 0.3 uA.

Read against the x output resistance
   The read through the pad lies 1.9 to 2.3 % below the unit's own g (first CI run). With one unit at code 7 and z
   stepped by 0.06 VDD, the tester's 100 Ohm and the pad gate alone take 0.94 % off g, since x+ moves 12.9 mV
   against an output resistance near 20 kOhm. With x- on the dump string's 0.8 kOhm as well the loss is 1.66 %, and
   a 100 Ohm dump would leave 1.03 %. The switches alone cannot bring the read within 0.5 % at this output
   resistance, so the read stays open until the units' outputs are redrawn.

Test mode and controller
------------------------

Read through the pad gate
   A read came out 3 % below the isolated cdta's g. The step of pad current through a 2-finger gate and the
   tester's 100 Ohm moved x by about 40 mV, against the output resistance of x+. The pad gate has six fingers.

PMOS leakage at ff_hot
   Minimum-length PMOS switches leaked about 35 nA per 10 um at ff_hot, enough to move the precharge level and the
   power-down current. Logic devices now use L = 0.18 um and the analog switches L = 0.25 um (about 5 pA per 10 um).

Force step against switch drop
   The drop across the bottom switch of the force string changed the step between the two forced levels. The
   high-side switch is 1/1.35 the width of the low-side one, so both levels move alike, and the nominal drop is taken
   out of the resistor lengths.

Unknown registers in the controller test
   With test_en starting at 0 there is no falling edge, so the asynchronous clear never acted and the registers
   stayed unknown. The testbench drives test_en from unknown to 0 at time zero, as a pin does at power-up.

Reduction of unknowns in Icarus
   ``$isunknown`` returned 1 for a concatenation of known zeros in Icarus 13. The reset check uses a reduction XOR.

Comparisons in the ngspice control language
   ``<`` and ``>`` inside ``if`` and ``let`` are taken as file redirection. The decks and the trim search use
   ``lt``, ``gt`` and ``eq``.

Vectors across analyses
   A vector made by ``let`` lives in the plot of the analysis that was current, and is not found once the next
   analysis has run. The trim search keeps its reads in shell variables (``set``).

Project root in the cosimulation model
   ngspice lowers the case of ``$ROOT`` in the d_cosim model line, and a command bench's deck is not rewritten by
   signoff, so the controller's file was not found and the controller ran with no ports. Each command bench
   writes a copy of the binding that names the library in its run folder, and the top level no longer includes it.

One analysis a process with Icarus
   Icarus's libvvp, which d_cosim loads for ``simulation="ivlng"``, can run once in a process. The second analysis
   of a trim search printed "This VVP simulation has already run and can not be reused" and went on with a dead
   controller. The controller is built for d_cosim with Verilator (ngspice's vlnggen), which starts afresh for
   every analysis. Icarus still runs the controller's own testbench and the reset test.

Second analysis with a cosimulated controller
   With the Verilator library as well, the controller stopped answering its inputs in the second analysis of an
   ngspice process: the pins were driven, but sel4 never rose, so reads after the first gave zero current. Every
   read of the trim search is now a run of its own. The runs of one bench share one netlist, so a mismatch sample
   gets the same draw from its seed in each, and the final run starts with the one analysis that needs the
   controller.

Reset in a trim search
   Every ``reset`` re-expands the kit's models for the whole chip, about 18 s. The benches change sources between
   analyses with ``alter`` and the temperature with ``option temp``, and never reset. A PWL source keeps the
   number of points that it was first given, so the idle waveforms repeat the time points of the active ones.

Series gates at the x level
   The series gates were first NMOS-heavy for an x level near 0.7 V. Once the CDTA's inputs moved to
   VDD - 0.25 V the NMOS had no overdrive, the ladder's series resistance rose to kilohms and the filter edge fell to
   4.5 MHz. The series, pad and dump gates are PMOS alone, and the dump level is 0.85 VDD.

Drawn core
----------

Figures in this section come from ``signoff sim signoff/cdta_l1.toml core`` on the extracted cdta_l1
(capacitance only) and on its schematic, with the unit of commit 9304ea5.

Loop phase lost in the first drawing
   The first drawing of cdta_l1 gave a loop phase of -0.161 degree at 5 MHz at tt against -0.05. Dummies were tied
   to signal nets, the pairs' fingers had separate sources, and long trunks ran far from their vias. Dummies now
   go to a supply or the body, fingers share sources in pairs, each trunk lies near the middle of its vias, the wide
   drains of the x outputs, z and the regulation drive run on local interconnect, the sensitive nets take the
   tracks next to their rows (x- first), and every capacitor unit gets its own met4 strip. The loop phase is then
   -0.020, +0.011 and -0.042 degree at tt, ss_cold and ff_hot.

Wiring left on the x- and drive nets
   Removing the extracted wiring one net at a time showed that most of the drawing's remaining -0.04 degree at each
   corner comes from x- (0.026 degree) and the p input's regulation drive (0.023 degree). The extracted wiring is
   46 fF on x+, 32 fF on x-, 32 and 34 fF on the two drive nodes (against 128 fF of compensation), about 70 fF on
   p and n, and 173 fF on z (136 fF of it to ground), against the 60 fF estimate inside ``cz_unit``.
