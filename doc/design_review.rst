Design review
=============

The plan of Midlad was reviewed before design work began, by reviewers who had only the requirements and the
plan. Each finding below came with a failing case worked through with numbers. The plan was then changed, and
no limit of the specification was eased. A second review of the revised plan added two cases, listed after the
first nine. The first whole filter was then reviewed from its netlists and waveforms (L1 to L9), and the plan's
revision after it once more (V1 to V6).

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - The test-mode read of g is loaded by the ladder. With only x+ diverted, x- of the selected state still
       drives the left half of the ladder, z sees 1/g, and the read comes out as g/(1 + g R_force), 13 to 16 %
       low for a 300 Ohm force path. The trim then sets g about 15 % high.
     - high
     - Both outputs of the selected state leave the ladder (x+ to tpad, x- to dump), so the forced level sets z
       exactly.
     - filter bench ``read_err_pct`` against one isolated cdta swept for its own g, and rows edge_typical,
       transresistance and edge_prediction.
   * - 2
     - The edge prediction misses by the drift of res_high_po. A constant-gm g falls 3.25 % at 85 C, so a
       prediction from the 27 C read misses the ff_hot edge by 3.35 %.
     - high
     - g is held within 1 % over temperature at a held code. The prediction is taken from the 27 C read (see
       case B below), and a prediction from a read at the temperature of the AC run is printed beside it.
     - row edge_prediction at ff_hot, filter bench ``edge_pred_hot_err_pct`` (printed, no row).
   * - 3
     - Integrator loss and excess phase were not budgeted. With r_z = 200/g0 the passband up to 5.0 MHz is
       0.39 dB down at k = 0.906, and 0.5 degree of lag at 6 MHz gives +0.37 dB at tt.
     - high
     - Integrator phase error at 6 MHz within 0.1 degree at every corner, from r_z >= 1000/g0 or a matching
       lead. The cdta bench prints loss and phase.
     - rows passband and passband_mismatch, cdta bench ``phase_err_6m_deg`` and ``rz_Mohm``.
   * - 4
     - Peak currents and swings were taken at the wrong frequency. Near the edge S3's p input carries 377 uA and
       z2 swings 0.485 V.
     - high
     - The 50 dB prototype with the lowest zero in the last arm, g0 = 650 uA/V, inputs for 350 uA and outputs for
       250 uA.
     - thd bench ``thd_5m75_pct``, a full-scale case at 5.75 MHz (printed, no row). The inputs are still class A
       at 185 uA and the p inputs of S3 and S5 clip there. Three attempts at a wider range missed the power, the
       z-node balance or the headroom (design notes, Input range), and cdta_inputs stays listed in
       signoff/pending.
   * - 5
     - The band-edge window had no margin at tt and failed at the crossings of process, temperature and capacitor
       corner.
     - medium
     - The 50 dB entry (window k = 0.863 to 1.194), the trim grid 1.03 g0 (0.70 + 0.04 code), g held within 1 %
       over temperature, and runs at the crossings before the corners close.
     - rows edge_typical, passband and atten_8m, and the runs at the four crossings recorded in doc/crossings.rst
       (``make crossings``).
   * - 6
     - Wake-up margin shrinks with the higher pole Q: from 20 mV off equilibrium the settling reaches 2.0 us.
     - medium
     - The precharge level is held within 10 mV of the cdta's zero-current z level at every corner.
     - row wakeup, test_mux bench ``pre_v``.
   * - 7
     - Start-up after power-down was never exercised, and the wake-up bench could pass a dead filter.
     - medium
     - The startup bench also releases pd with the supply up. The wakeup bench compares vout with its value before
       power-down and prints the supply current ratio after wake.
     - rows startup and wakeup, wakeup bench ``bias_ratio``.
   * - 8
     - A binary mirror does not give 4 % steps of g, because g goes as the square root of the current.
     - low
     - A weighted trim mirror and a read-step-read search instead of a nominal table.
     - bias bench step figures, filter bench ``trim_code`` and ``g_uS``.
   * - 9
     - The passband with the core extracted was never measured.
     - medium
     - cdta_l1 is drawn, gets its layout key, and every filter row then runs it extracted. A configuration of
       kind analog holds one row on it alone.
     - the drawn core (layout/cdta_l1.py) passes DRC and LVS in signoff/cdta_l1.toml, whose row core_loop_phase
       is met on its extraction at the three corners, and S2 runs extracted in every filter bench.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 28 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - A
     - An integrator phase error allowed at 0.1 degree breaks the passband at ss_cold. At k = 0.868, 5.0 MHz
       lies at 1.002 of the ripple edge, where the ladder's normalised group delay is about 26, so 0.1 degree in
       every integrator costs about 0.4 dB on top of the 0.14 dB of the ideal ladder.
     - high
     - Held for the plan. The passband at ss_cold is met (0.144 dB, CI run of 6d12e00) because the sum of the two
       outputs' errors, which each ladder loop sees, is +0.041 degree there. Each output alone missed the
       project row cdta_phase_5m (x+ +0.192 degree at ss_cold). Of three candidate units traced and measured with
       the cdta bench (design notes, Phase of one output), the third met it. The low-threshold unit takes its
       balance, a pfet gate on the tail in place of the z-to-tail lead, and gives x+ +0.004 and x- +0.008
       degree at ss_cold (design notes, Low-threshold pair), so the row is met.
     - project row cdta_phase_5m (cdta bench ``phase_err_5m_deg``), row passband at ss_cold.
   * - B
     - A prediction from a read at the AC run's temperature hides drift after trim. If g falls 3.3 % from 27 to
       85 C, the hot read falls with the edge and the row shows almost no error.
     - high
     - Held for the plan, and fixed: ``edge_pred_err_pct`` is computed from the 27 C read at the code that is
       kept. The read at temperature is printed only as ``g_hot_uS`` and ``edge_pred_hot_err_pct``.
     - row edge_prediction, filter bench.

Review of the first whole filter
--------------------------------

The first transistor-level filter was read as netlists and waveforms after a CI run: the blocks, the AC responses
at the three corners against the ideal ladder, the THD and wake-up transients, and a noise run with its
contributions by device.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L1
     - The transconductor is a class-A NMOS pair with replica-biased loads. THD at 2 MHz and 100 uA is 1.53 % at
       tt (H2 0.93 %, H3 1.17 %) and 5.10 % at ss_cold, where the tail sits at 0.17 V.
     - high
     - Open. The outputs were tried on the floating current source's principle and as a class-A pair whose
       currents are mirrored to both outputs (design notes, section CDTA, output stage attempts). None met the
       unit's loop-phase and matching budgets, so the unit is still the class-A NMOS pair, and the row thd is
       listed in signoff/pending with its figures and the attempts.
     - row thd, cdta bench ``thd_x_pct`` and saturation margins.
   * - L2
     - The zero-current z level is off its reference, so vout rests at 0.92, 0.71 and 1.20 V at tt, ss_cold and
       ff_hot against VDD/2.
     - high
     - The bench's input source returns to the p input's rest level, and the output stage's own offset is within 5
       mV. One unit alone holds its z-node current balance within 0.3 uA at the three corners and its zero-current
       z level within 5 mV at tt and ss_cold (-6.8 mV at ff_hot), but vout still rests 92, 47 and 225 mV above
       VDD/2 (CI run of 25ad899), so the row vout_mid is listed with its figures.
     - project row vout_mid (filter bench ``vout_mid_mv``), cdta bench ``vz_offset_mv`` and ``iz_balance_ua``.
   * - L3
     - Wake-up starts the ladder away from equilibrium, and vout rings for 1.5 us after pd falls: 2.25 to 2.69 us.
     - high
     - While hold is high each test_mux opens its series gates and returns x+ into its own unit's n and x- into
       its own p, so every z settles on its own loop at its zero-current level. hold falls 0.20 to 0.22 us after
       ii settles, and pre holds the z nodes in power-down only.
     - row wakeup.
   * - L4
     - The units do not match. Over 10 mismatch samples the read of state 4 lies 8 % below to 10 % above another
       unit's g, and the trimmed edge spreads from 5.69 to 6.39 MHz.
     - high
     - Larger devices where g is set, so the single-state read stays. Every multi-finger kit device now carries
       mult beside m, since the kit draws its mismatch from mult and each such device was simulated as one
       finger. ig is 50 uA into a tail mirror of L = 1 um (ig diode 54 um2), and the bias block's copies are
       128 um2 at L = 2 um. sigma(g)/g is 0.53 % on one unit (60 seeds) and the x- to x+ ratio spreads by
       0.16 %; over ten samples at tt the passband is 0.105 to 0.151 dB and the edge 5.948 to 6.125 MHz (design
       notes, CDTA, Units apart in g).
     - project rows g_matching (matching bench, sigma(g)/g over the seven units, mean of 10 samples at tt) and
       edge_mismatch, row passband_mismatch (filter bench, 10 samples at tt).
   * - L5
     - At 40 points a decade the AC sweep reads an ideal ladder's edge up to 1.4 % low and interpolates the 5.0 MHz
       point across the skirt.
     - medium
     - The filter bench sweeps 50 kHz to 8.5 MHz linearly in 10 kHz steps, which land on 100 kHz, 5.0 MHz and
       8 MHz, and sweeps on to 100 MHz at 40 points a decade.
     - test of the edge of a seventh-order elliptic response on the bench's grid (within 0.2 %), filter bench.
   * - L6
     - Noise is dominated by one device group: each schematic unit's replica tail puts about 0.55 mV on vout, about
       half of its power 1/f.
     - medium (stretch)
     - Open with L1, since the replica-biased loads are still in the unit. The noise bench names its three largest
       device groups. S2's extracted devices keep their extracted names there, so its replica tail is not counted
       in the schematic units' group. Three attempts reached 43.8 dB at tt, and without replica and flicker noise
       the unit would reach about 50 dB (design notes, Output noise).
     - stretch row noise, noise bench ``noise_top1_uv`` to ``noise_top3_uv`` with the groups named in its log.
   * - L7
     - The project row on phase tests one output, while each ladder loop sees the sum of x+ and x-, and g of x- is
       2 % below x+ at ss_cold.
     - medium
     - The cdta bench prints the phase of each output and their sum at 5 and 6 MHz and the ratio of the two g.
       Project rows cdta_loop_phase (sum within 0.05 degree) and cdta_ratio (0.998 to 1.002) at every corner.
     - rows cdta_loop_phase, cdta_ratio and passband.
   * - L8
     - The read is 1.9 to 2.3 % below the unit's own g at the three corners.
     - low
     - Open at ss_cold. The pad gate and the tester's 100 Ohm took 1.5 % off g against an x output resistance near
       20 kOhm, and the dump 0.8 %. test_level now holds the selected x+ and x- at 0.85 vdd through sense switches
       that carry no signal current (design notes, Read error), which brings the read within 0.5 % at tt and
       ff_hot. At ss_cold the force gate's drop still shortens the z step, and the row read_error is listed.
     - project row read_error (filter bench ``read_err_pct``).
   * - L9
     - The stopband above 8 MHz is not reported, while the response climbs back to about 50 dB between 9 and
       20 MHz.
     - low
     - The filter bench prints ``stopband_min_db``, the least attenuation from 8 to 100 MHz.
     - filter bench, test of the stopband minimum with unequal lobes in both orders.

Review of the revision
----------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - V1
     - The output pull-up has no headroom for class AB to 250 uA with x at VDD - 0.30 V: it is in triode at rest.
     - high
     - The plan puts p, n and x at VDD - 0.4 V or lower, with 50 mV of saturation margin on every output device over
       the 2 MHz full scale. The class-A candidate of the output stage attempts met both margins, but it is not in the unit, whose x
       nodes rest near VDD - 0.25 V. Open with L1.
     - cdta bench ``margin_pullup_mv`` and ``margin_min_mv``, row thd.
   * - V2
     - The passband stack at ss_cold did not close: a 0.5 % ratio of x- to x+ adds 0.10 dB, and the read error and
       5 % trim steps were left out of the edge stack.
     - high
     - x+ and x- within 0.2 %, trim steps of at most 4 %, the read within 0.5 %.
     - rows passband, atten_8m, cdta_ratio and read_error.
   * - V3
     - A row on the mean phase of x+ and x- allowed four times the loop error that the passband needs.
     - medium
     - The drawn core's row core_loop_phase and the project row cdta_loop_phase hold the sum within 0.05 degree.
     - row core_loop_phase (signoff/cdta_l1.toml), row cdta_loop_phase.
   * - V4
     - The vout budget left out the summed z-node current offsets and the input source's DC current (7.5 uA from
       p1 through 200 kOhm to ground, 30 mV at vout).
     - medium
     - The plan holds the z-node current balance within 0.3 uA a unit. The bench's source now returns to the p
       input's rest level. The current balance is open with L2.
     - row vout_mid, cdta bench ``iz_balance_ua``.
   * - V5
     - The hold scheme left dump undriven and had no settling time before the ladder closed.
     - medium
     - While hold is high x+ returns into its own n and x- into its own p, so no x node leaves its level. dump is
       held by its string whenever no state is selected, and hold falls 0.2 us after the currents are up.
     - row wakeup.
   * - V6
     - A floating current source, an nfet and a pfet in series with each gate on their common drain, needs 1.97 V
       for 23 uA at ss and 0 C, and cannot conduct inside 1.62 V.
     - high
     - Three output stages on this principle were tried and recorded (design notes, section CDTA). The outputs
       stay class A, and fcs_outputs is listed in signoff/pending with the analysis and the best attempt's
       figures.
     - cdta bench, signoff/pending.

Model, controller bench and flow
--------------------------------

The real-number model, its bench and the long sweeps were read as the model bench prints them: the trim code, g of
both outputs held and loaded, the output conductance and the series path, r_z, the poles, the fitted shape, every
z-node capacitance and the output stage, beside the two edges. Figures below come from the model bench at the three
corners (doc/model_sweeps.rst) and from the cdta bench.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - M1
     - With the pole taken from x / z alone, the model's x+ had a 250 ps lead and its loop 0.37 degree of lead at
       5 MHz, against +0.019 degree on the cdta bench, because the unit's z node has a real part at 5 MHz that is
       not its dc r_z. The model's passband was 0.39 dB at tt.
     - medium
     - That real part is folded into the pole, so the model's integrator has the unit's own phase error. The
       model's passband is then 0.26 dB at tt and ff_hot and 0.38 dB at ss_cold, and its edge lies within 0.42 %
       of the transistors' at every corner.
     - row model_agreement. The model's passband is not held to the row passband.
   * - M2
     - A slip in a figure that the model takes cannot be caught by model_agreement, since the model takes its
       parameters from the same corner's runs.
     - medium
     - The planted fault cdta_feed_cap_size draws the z to x+ lead capacitor 11.04 um square. It moves x+'s pole
       and the unit's loop phase to +0.112 degree at tt.
     - row cdta_loop_phase, fault cdta_feed_cap_size.
   * - M3
     - The kept codes span 2 (ff_hot) to 12 (ss_cold). At ff_hot two codes remain below the kept one, and the
       model gives 6.386 and 6.041 MHz there.
     - low
     - None needed at the locked corners. A faster process or a lower MIM than ff_hot's would reach the end of
       the trim range.
     - doc/model_sweeps.rst, response over the trim codes.
   * - M4
     - The model's THD at 2 MHz and 100 uA peak is 1.59 % at tt and 1.71 % at ss_cold from the fitted output
       shape alone, against 1.47 % and 1.42 % on the transistors.
     - high
     - Open with L1. The outputs' square-law shape accounts for the distortion, so the input stages are not its
       cause.
     - row thd, doc/model_sweeps.rst.

Corners and the drawn core
--------------------------

The landed filter was read once more at the corners, with the THD transients as spectra, the test level's loops
broken at each amplifier's output, the model and the controller's bench around it, and the datasheet. The
transconductor section of the plan was then rewritten, and reviewed again (E4).

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - THD at tt passes only at the code that the trim keeps. H3 of 2 MHz falls at 6 MHz on the skirt, so with the
       edge at 5.90 MHz (code 6) THD is 0.95 %, and at code 7 (edge near 6.12 MHz) the same circuit gives 1.47 %.
     - high
     - The thd bench runs the 2 MHz case at tt once more with the kept code plus one and prints thd_code_up_pct,
       held by a project row at 1 %. With the low-threshold pair at 1.25 times the tail current (design notes,
       Low-threshold pair) the unit's own H3 halves, and thd_code_up is 0.956 % at tt.
     - project row thd_code_up.
   * - R2
     - H3 at tt and H2 at ss_cold have different causes, and the ss_cold one was not known.
     - high
     - Traced by the script of the design notes (Sources of distortion). Both come from the units'
       transconductors. H3 is the square-law pair's own. H2 at ss_cold is the tail's conductance, which modulates
       the pair's g. No device leaves saturation. The low-threshold pair gives the tail 40 mV more at the larger
       overdrive, H3 at vout falls to 0.16 % and H2 to 1.31 % at ss_cold; the trace of the new unit puts H2 on the
       tail still. Tail and pair lengths were tried on the new unit and recorded, with three tail sizes and six
       linearised development units before them. THD at ss_cold stays missed at 1.37 %.
     - rows thd (pending at ss_cold) and thd_code_up, cdta bench h2_xn_pct, design notes.
   * - R3
     - The test level's pad and dump loops had about 31 degrees of phase margin at tt and ff_hot, and no bench
       measured them.
     - high
     - Both loops are broken in the stability bench and enter pm_min_deg. A 0.35 pF capacitor across the top
       resistor of each sense divider cancels the pole of the divider's tap, and both loops have at least 64
       degrees at the three corners.
     - locked row stability.
   * - R4
     - No planted circuit fault is caught on a figure of the model, since the model follows what it is given.
     - medium
     - Open. It is listed in signoff/pending under model_fault.
     - none yet.
   * - R5
     - The controller's bench around the model cannot tell the seven states apart, because every model unit
       carries g0.
     - medium
     - Open, with the model's next change.
     - none yet.
   * - R6
     - The datasheet's capacitor-spread figures come from model sweeps of a superseded design.
     - low
     - The long sweeps were run again on the circuit of the CI run that the datasheet names, and the
       datasheet's capacitor spread takes their MIM-scale table with its run.
     - doc/model_sweeps.rst, datasheet.
   * - R7
     - The MIM has no bottom-plate capacitance in the kit's model. The 20 pF bridge alone puts about 0.14 pF on
       a z node.
     - low
     - The lower plates of the bridging capacitors sit on z3 and z5 (the larger integrating capacitors), each
       carried as a wire load computed from the drawn plate, and taken off C3 and C5. The integrating capacitors
       have their lower plates on vss.
     - filter rows.
   * - R8
     - The crossings of doc/crossings.rst predate the regulated pad bus.
     - medium
     - The filter and cdta benches were run again at the crossings on the low-threshold unit (commit b646443).
       The read error and the cdta ratio are met at all four. The passband and the edge prediction miss at
       ss_hot_high, where g falls 4.7 % to 85 C and the MIM is high, the edge prediction and the cdta loop phase
       at ff_hot_low_vdd, and vout's rest level at three crossings; signoff/pending lists them. The start-up,
       stability and test_mux benches were not run again at the crossings on the new unit.
     - doc/crossings.rst, signoff/pending (crossings).
   * - R9
     - pd_current at ff_hot (9.38 uA) and edge_typical (5.901 MHz) are met with little room.
     - low
     - The power bench lists the power-down current of every block and of the largest paths. With the
       low-threshold unit the chip drew 11.0 uA at ff_hot, since the trim copies' leakage held each ig line at
       0.23 V and the tails and loads conducted; clamps on the ig and ii lines bring it to 7.41 uA (design notes,
       Power-down current with the new unit). The precharge string of the test level and the seven z-reference
       dividers take 1.89 and 3.8 uA. The edge keeps its room, which is a trim step's.
     - row pd_current.
   * - R10
     - Inside the chip each p carries about 1 pF of series gates and x nodes, and its input loop had 38 deg.
     - high
     - 5 kOhm in series with each compensation capacitor.
     - stability bench, chip input loops.
   * - R11
     - Passband 0.320 dB at ss, 1.98 V, 0 C.
     - medium
     - iv_out's reference divider is 3.1 kOhm, so its pair's source no longer takes 0.1 dB off at 5 MHz. The
       unit's x+ step with supply stays open.
     - signoff/midlad_ss_high_vdd.toml.
   * - E4
     - An NMOS pair on z whose drains feed PMOS diode mirrors does not fit 1.62 V at 0 C.
     - high
     - The development units keep the NMOS pair and fold its drains into current-source loads, with no diode on
       a pair drain. Their stack was shown on the cdta bench at ss_cold with the ig of code 15 (62.8 uA).
     - design notes (Linearised transconductor).
