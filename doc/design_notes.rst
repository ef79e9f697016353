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
   brings the crossing down to about 150 MHz.

Input loops in the ladder
   The cdta bench breaks the input loop on copies whose p is open or carries 300 Ohm and 0.1 pF, and gave 61 to
   65 degrees. In the ladder each p input also carries two series gates with the x nodes of two units behind them,
   about 1 pF in all, and the pole that this puts at p lies close to the crossing. Broken inside the trimmed chip,
   the p loops had 37.7 to 38.6 degrees at tt, and S7's n loop, which carries S7's own x+, 45.6 degrees (stability
   bench on the circuit of commit 55b1d72). A res_high_po of 5 kOhm (0.35 by 5.4 um) now sits in series with each
   compensation capacitor, between its lower plate and vss. Its zero near 250 MHz gives back the phase that the pole
   at p takes at the crossing. Below the zero the drive node sees the same 128 fF, so the loop's gain and the
   input's phase at 5 MHz are those of before: the cdta bench gives a loop phase of -0.014, +0.013 and -0.029
   degree at tt, ss_cold and ff_hot against -0.015, +0.012 and -0.030 degree. Every input loop of the chip has at
   least 63.2, 66.8 and 59.8 degrees (CI run of commit 6c9e4af). Past the crossing the loop gain keeps a shelf
   within 3 dB of unity up to 180 to 700 MHz, with its phase between -75 and -121 degrees there, and where it
   reaches -180 degrees it lies more than 20 dB below unity. The cdta bench's copies, with p open or lightly
   loaded, cross higher on that shelf and give 71.7, 56.7 and 89.1 degrees.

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
   In the CI run of commit 4165b3e the mismatch run then gave 0.345 dB at its ninth sample (at most 0.3 dB, row
   passband_mismatch), with the response rising toward 5.0 MHz at an edge of 6.07 MHz, and THD at 2 MHz was 1.31 %
   at tt and 1.98 % at ss_cold. The replica change is not the cause: with the narrower replica the same sample gave
   0.386 dB, and with every unit simulated from its schematic other samples gave 0.36 to 0.60 dB under either
   replica (filter bench, tt, ten samples). The earlier runs that met the row did so by the draw of their samples,
   and any change of the chip's netlist draws them anew. The units' mismatch (design review, L4) is what is left.

Units apart in g
   The cause of the miss above was found in two parts, each measured on one unit outside CI (tt, 40 to 60 fixed
   seeds, the unit fed by a copy of the bias block's ig mirror, its outputs on fixed levels, g from a 108 mV step
   of z).

   The first is in the netlists. The kit's device subcircuits take the area of their mismatch draw from the
   instance parameter mult, not from m. An nfet of 6.8/0.5 um written with m = 32 drew 2.80 mV of threshold
   spread over 20 seeds, the same as one finger (2.42 mV), and 0.34 mV with mult = 32 beside it. Every
   multi-finger device of the schematics (the pair, the tail, the loads, the force string's 115 resistor units)
   was therefore simulated as one finger, with its spread up to sqrt(m) too large. The extraction of cdta_l1
   writes each finger as a device of its own, so S2 was not affected. Every kit instance with m now carries mult
   equal to m, as the kit's own schematic symbols write it; netgen drops mult when it compares.

   The second is in the unit. With the netlists right, sigma(g)/g was 1.27 % against the plan's 0.7 %. With the
   mismatch of one group at a time: the ig diode 1.21 % (6.8 um2 at a gm/I of 17 per volt), the bias block's copy
   0.79 % (32 um2 at 11.5 per volt), the tail 0.21 %, the pair 0.08 % and the replica 0.09 %. The tail cannot take
   a larger overdrive, since it sits at 0.17 V at ss_cold with 80 mV of v_dsat, so the mirror got area at the
   same density: ig is 50 uA, and the tail mirror is L = 1 um with its width doubled, which makes the ig diode
   54 um2 (an eighth of the tail) with v_dsat still near 85 mV at ss_cold. Each bias copy is two fingers of
   32/2 um (128 um2 at 0.2 V of overdrive) from a 32/2 um diode. sigma(g)/g is then 0.53 % and the x- to x+
   ratio spreads by 0.16 % (60 seeds). The chip draws 25 uA more a unit.

   A 435 um, L = 1 um tail was set aside earlier (Tail capacitance over corners) while the z-to-tail lead was
   0.55 pF. With the 53 fF lead of today its drain moved the loop phase by -0.006 to -0.017 degree, taken up by
   the z-to-x+ capacitor at 10.04 um rather than 9.9 um. The loop phase at 5 MHz is then +0.019, +0.041 and +0.005
   degree at tt, ss_cold and ff_hot (cdta bench, schematic), and -0.027, -0.005 and -0.045 degree on the
   extracted cdta_l1 (signoff/cdta_l1.toml, SIGNOFF PASS). The ratio is 0.9995, 0.9997 and 0.9989.

   In the filter bench at tt with ten samples (S2 extracted, run on commit 2f2a3da outside CI) the passband
   deviation is 0.105 to 0.151 dB (row passband_mismatch, at most 0.3 dB) and the trimmed edge 5.948 to
   6.125 MHz (row edge_mismatch, 5.82 to 6.18 MHz), against 0.345 dB and 5.97 to 6.34 MHz before. Until the
   force string's resistors carried mult, the forced step of z spread from 105.0 to 112.7 mV over the samples
   and four edges lay outside. The new bench matching prints sigma(g)/g over the seven units as the chip feeds
   them, and the project row g_matching holds its mean over the ten samples at 0.7 % or less. Wake-up at ss_cold
   is 0.74 us. Without samples the passband deviation is 0.139, 0.144 and 0.103 dB at tt, ss_cold and ff_hot.
   The edge prediction at ss_cold came to 2.95 % against 3 % (2.66 % before): the read lies 3.08 % below the
   unit's own g there (row read_error, design review L8), and that is most of the prediction's error.
   In the CI run of commit 25ad899 THD at 2 MHz is 1.47 % at tt and 1.42 % at ss_cold (1.31 and 1.98 % before),
   the power-down current at ff_hot 9.38 uA against 10 uA (8.30 uA before, not yet traced to a device),
   the power 13.81 mW, and the noise estimate 42.1 dB at tt (40.2 dB before).

Reference divider in power-down
   The z reference divider stays on in power-down, and at 3 uA a unit the seven units drew 21 uA against a
   10 uA limit for the chip. The divider is 3.7 MOhm, about 0.5 uA.

Power-down current at ff_hot
   The power bench lists the supply current of every kit device in power-down. At ff_hot (outside CI on a
   development copy, code 2) the chip draws 9.38 uA, as in the CI run of commit fe89abe. test_level's precharge
   string takes 1.84 uA, each unit's z reference divider 0.54 uA (3.80 uA for the seven), the x+ and x- loads of
   each unit 0.16 to 0.17 uA each in leakage, each unit's two input current sources 0.095 to 0.10 uA, and the bias
   block 0.22 uA. The two resistor strings that stay on carry 5.64 uA of the 9.38 uA.

Output stage attempts
---------------------

The output stages below were built as candidate units on a development copy of the cdta, with their inputs
and x nodes at VDD - 0.4 V and the z reference at 0.25 VDD, and measured with the cdta bench. None of them is in
circuit/cdta.spice, whose outputs are still the class-A NMOS pair with replica-biased loads, and their netlists
are not kept in the project. The floating current source stays listed in signoff/pending as fcs_outputs.

Headroom at 1.62 V and 0 C
   In the candidates the inputs are PMOS common-gate stages with p and n at VDD - 0.40 V (1.216 V at ss_cold), which
   leaves the pull-ups of the outputs their room. z is the drain of the p common-gate device, so it must stay below
   p less that device's saturation voltage, about 1.1 V. The n current reaches z through a cascoded NMOS mirror that
   needs about 0.25 V, so z must stay above 0.3 V. An NMOS pair on z needs a gate near V_GS + V_tail, 0.95 V at
   ss_cold, plus the 0.1 V swing, while z may rest no higher than about 0.79 V if it is to keep the 0.33 V swing
   near S2, so it does not fit. A PMOS pair at L = 0.5 um needs V_SG near 1.2 V and would put z near 0.2 V, under
   the z mirror. At L = 0.15 um the pfet threshold is about 0.2 V lower (V_SG 0.92 V at 2 uA/um), and the sum
   closes: tail 0.19 V, pair V_SG about 1.0 V with the degeneration drop, and the pair's gate at most 0.43 V. z
   rests at 0.25 VDD (0.405 V at ss_cold). Over z +- 0.1 V the cdta bench measured 58.8 mV of margin on the z-side
   tail at the top and 41.6 mV on the z mirror's cascode at the bottom. The 0.33 V swing near S2 does not fit below
   the reference and takes the z mirror out of saturation.

Attempt 1, a follower-lifted complementary pair
   The outputs were tried on the principle of the floating current source of section 3 of "Seventh-order
   elliptic video filter with 0.1 dB pass band ripple employing CMOS CDTAs": a pfet pull-up and an nfet pull-down
   with common drains, each referenced to its own rail, for x-. The pull-up gate was on z and the pull-down gate on
   z lifted by a pfet follower. The lift that balances the pair moves from +0.35 V at ss_cold to -0.30 V at
   ff_hot and a follower gives a fixed +0.9 V, so the quiescent current did not hold. At tt the pull-up carried
   330 uA, g of x- was 595 uS against 635 uS on x+ (ratio 0.936), the unit drew 1217 uA and the x- current at
   2 MHz had 25 % THD. At ss_cold the ratio was 1.415 and the THD 5.1 %.

Attempt 2, a servoed level shift
   A drive that reaches both signs of the shift was worked out on paper. z is lifted by a pfet follower to
   z + 0.9 V and brought down through a resistor by a current that a scaled replica of the output pair servoes
   until the replica carries the quiescent current set by ig. The drop must range from 0.36 V at ff_hot to 0.89 V at
   ss_cold, both gates need a loop of their own, and the follower must carry the servo current plus its own,
   about 0.3 mA a unit more than the budget leaves. It was not built.

Attempt 3, servoed gate drives
   The servoed level shift was built as a third output stage on the principle of section 3 of "Seventh-order
   elliptic video filter with 0.1 dB pass band ripple employing CMOS CDTAs". x- is the common drain of a pfet
   pull-up (14 um, L = 0.25 um) and an NMOS pull-down (4.4 um, L = 0.25 um, under a cascode), each referenced to its
   own rail. Each gate is z lifted by a pfet follower and brought down through 20 kOhm by a sink current. A
   half-scale replica of each drive, fed from ref, has a loop of its own that sets the sink current until the
   replica's output device carries 0.75 ig, so every output device idles at 1.5 ig (37.5 uA). The loops see ref and
   not z, so none of them acts on the signal. The lift above z ran from +0.13 V (ss_cold) to +0.60 V (ff_hot) for
   the pull-up and from +0.26 V (ff_hot) to +0.46 V (ss_cold) for the pull-down. x+ comes from a second pair on the
   same gates, whose two currents are turned by an NMOS and a pfet mirror. Every pfet drain of the stage is held at
   the x level and every NMOS copy sits under one cascode gate.

   The follower sources were first 300 um, L = 2 um copies of the tail bias, and their drain capacitance put 1.0 to
   1.5 degree of lag on each output at 5 MHz (tt and ss_cold). With L = 0.5 um sources the lag was 0.3 degree on x-
   and 0.6 degree on x+ at tt. The rest comes from 20 kOhm into the gate capacitance, so each resistor is bypassed
   by 5 pF and lead capacitors of 0.53 pF and 0.26 pF run from z to the two gates. They bring the loop sum to within
   0.065 degree at the three corners, but the capacitive path and the resistive path do not have the same gain, and
   g at 6.3 MHz stands 1.1 to 2.7 % above g at DC, with the step between 0.3 and 3 MHz. H2 of x+ depends on the
   balance of the two square laws. At 25 uA it was 1.56 % with a 10 um pull-up and 0.24 % with 12 um at tt, and the
   balance found at tt leaves 0.28 % at ss_cold. x+ passes two mirrors that x- does not, and the x- to x+ ratio is
   off by 0.4 to 0.9 % at every corner. The cause inside the mirrors was not isolated. The servo and bypass
   capacitors take about 15000 um2 of MIM a unit.

   The stage misses the ratio at every corner, the loop sum at tt and ss_cold, THD at ss_cold and the 50 mV margin
   at ss_cold (the z mirror's cascode, with z resting 2.3 mV under ref), and its g is not flat in the passband. It
   does better than the class-A outputs on the z offset, the supply current and the spread of the loop sum over the
   corners, so the class-A candidate below was kept over it. These figures are from the cdta bench, with the margin list changed to the
   stage's own sources and sinks and the quiescent currents printed. The AC g row is from a separate run of the unit
   with z driven and x held at the p level.

   ==========================  =========  =========  =========  ==============
   figure                      tt         ss_cold    ff_hot     target
   ==========================  =========  =========  =========  ==============
   g_uS                        745.4      760.8      681.9
   ratio_xn_xp                 1.0042     1.0092     0.9951     1 +- 0.002
   vz_offset_mv                -0.57      -2.27      +1.88      +-5
   loop_phase_5m_deg           -0.055     +0.064     -0.041     +-0.05
   phase_xp_5m_deg             -0.135     -0.073     -0.135
   phase_xn_5m_deg             +0.080     +0.138     +0.095
   phase_xp_6m_deg             -0.283     -0.250     -0.274
   phase_xn_6m_deg             -0.025     +0.002     +0.003
   margin_pullup_mv            224        174        260        50
   margin_min_mv               64.1       47.6       57.8       50
   idd_ua                      965        936        994        1000 at tt
   thd_x_pct                   0.145      0.362      0.105      0.3
   x- pull-up, uA              37.6       36.2       39.4       37.5
   x- pull-down, uA            38.2       38.5       37.7       37.5
   x+ pull-up, uA              38.1       38.0       38.2       37.5
   x+ pull-down, uA            37.7       36.2       39.5       37.5
   AC g at 6.3 MHz over DC g   +1.5 %     +2.7 %     +1.1 %     0
   ==========================  =========  =========  =========  ==============

Class-A candidate from mirrored pair currents
   Without a drive that fits, the candidate transconductor is a degenerated PMOS pair whose two drain currents are each
   copied to both outputs, once by an NMOS pull-down and once through a pfet pull-up, so x+ = 3 (I_ref - I_z) and
   x- = 3 (I_z - I_ref). The tails' noise and drift are common to both halves of every output. g is 632, 644 and
   572 uS at tt, ss_cold and ff_hot with ig fixed at 25 uA, and a 6 % step of ig moves it by 3.2 %.

Candidate against its budgets
   These figures are from the cdta bench at tt, ss_cold and ff_hot, on the candidate.

   ==========================  =========  =========  =========  ==============
   figure                      tt         ss_cold    ff_hot     target
   ==========================  =========  =========  =========  ==============
   loop_phase_5m_deg           -0.065     +0.185     -0.172     +-0.05
   phase_xn_5m_deg             -0.022     +0.111     -0.069     +-0.1
   phase_xp_6m_deg             -0.091     +0.051     -0.172     +-0.1
   vz_offset_mv                -2.0       0.1        -6.8       +-5
   thd_x_pct                   0.27       0.27       0.43       well below 0.3
   idd_ua                      995        961        1028       1000 at tt
   ==========================  =========  =========  =========  ==============

   The inputs stay class A at 185 uA, short of the +-350 uA and +-150 uA ranges. The mirrors are sized for speed,
   and in ten mismatch samples at tt (run before the z mirror was widened) sigma(g) is 22 uS (3.5 %) against
   0.7 %, sigma of the x- to x+ ratio 4.2 % and sigma of the p level 65 mV. Those samples were drawn before the
   kit instances carried mult (CDTA, Units apart in g), so each multi-finger device drew the spread of one finger
   and the figures overstate the candidate's mismatch.

Why the candidate is not in the unit
   The class-A candidate meets the ratio, the z offset, the current balance and the output margins, and halves the
   distortion of x at tt and ss_cold, but its loop sum spreads over 0.36 degree between the corners against 0.1 degree allowed,
   the units spread by 3.5 % in g against 0.7 %, and g falls to 572 uS at ff_hot. Each of those would cost the
   filter a row that the present unit meets (passband at tt and ff_hot, passband_mismatch). Its z level of
   0.25 VDD also puts z7 at 0.405 V at ss_cold, below the input range of the output stage's NMOS pair, so the
   output stage and the test levels would have to change with it.

Input range
-----------

The figures in this section come from two kinds of run made outside CI on commit d6a5702, with S2 extracted. The
first is the thd bench's 5.75 MHz transient at tt (100 uA peak, code 7 held), with the drain current of every
common-gate input device saved. The second is the cdta bench at each corner on a development copy of the unit. The
changed netlists are not kept in the project, and cdta_inputs stays listed in signoff/pending.

Peaks that the inputs carry
   The p and n inputs are class-A common-gate stages biased at 185 uA (180 uA measured at tt). At 5.75 MHz and full
   scale the p devices of S3 and S5 are cut off for part of every cycle. With inputs biased high enough not to
   clip, the ladder asks S3 for +-277 uA and S5 for +-245 uA, and S4 for +-176, S1 for +-148, S7 for +-137 and S6
   for +-91 uA. The n inputs carry signal only where the routing puts some: S7's own x+ (+-33 uA), and at most 16
   uA elsewhere. Yet the n path must carry the same bias as p, because the n mirror is what takes p's bias back out
   of z. THD at vout is 1.68 % there (H2 1.44 %), against 1.47 % at 2 MHz (thd bench, CI run of 6d12e00).

Attempt 1, both inputs at twice the bias
   Every p and n source of the schematic units was doubled to 365 uA. No input clips, but the chip's supply current
   rose from 7.68 to 9.89 mA, so the chip took 17.8 mW against the specification's 16 mW at tt (S2 still at its
   drawn 180 uA). THD at vout rose to 2.79 % (H2 2.30 %, H3 1.53 %), so the clipping of S3 and S5 is not what sets
   the distortion at 5.75 MHz.

Attempt 2, a larger p bias returned by a sink on z
   p got a second source of 148 uA (333 uA in all, 1.2 times the S3 peak), and a cascoded NMOS copy of ii took
   the extra current back out of z, sized so that the balance was near zero at tt. The n input stayed at 180 uA.
   The sink and the extra source are mirrors of opposite polarity, so their ratio drifts over the corners, and the
   sink's output resistance halves r_z, which costs the integrator its phase at 5 MHz.

   ==========================  =========  =========  =========  ================  ========
   figure                      tt         ss_cold    ff_hot     unit today        target
   ==========================  =========  =========  =========  ================  ========
   iz_balance_uA               +1.01      -3.15      +6.63      -0.13 to -0.28    +-0.3
   idd_ua                      1069       1037       1100       893 to 946        1000
   rz_Mohm                     1.23       1.05       1.15       2.65 to 2.94
   loop_phase_5m_deg           +0.235     +0.253     +0.261     +0.005 to +0.041  +-0.05
   thd_x_pct                   0.46       0.62       0.42       0.42 to 0.62
   ==========================  =========  =========  =========  ================  ========

Attempt 3, a class-AB input
   A class-AB current input on the principle of the DCCCS of section 3 of "Seventh-order elliptic video filter
   with 0.1 dB pass band ripple employing CMOS CDTAs" puts the input node between the source of an nfet and the
   source of a pfet, and turns each drain current to z through a mirror on the opposite rail. The stack from rail
   to rail is then V_GS,n + V_SG,p plus two saturation voltages. V_GS,n + V_SG,p alone is 1.97 V for 23 uA at ss and
   0 C, the same stack that rules out a literal floating current source, against a 1.62 V supply, so the input
   was not built.

Where this leaves the inputs
   A class-A input that carries the S3 peak with 10 % to spare needs about 305 uA on p, and the same on n if the
   z-node balance is to come from matched mirrors. That costs 7 x 250 uA more than today, 3.2 mW, and brings the
   chip to about 17 mW at tt. The inputs stay at 180 uA, and S3 and S5 clip on their p inputs at 5.75 MHz and
   full scale.

Open at the first full run
--------------------------

These were seen in the CI runs of commits c39b1e7 and 6b26264, which gave the same figures. The first is fixed
and the others stay in signoff/pending.

Wake-up
   After pd falls, vout rang by about 50 mV for 1.5 us before it settled, so wake-up took 2.25 us at tt and
   2.69 us at ss_cold. While the cdtas started, their x currents reached the neighbouring z nodes, and the 1.3 MOhm
   precharge divider could not hold those nodes at its level. The hold scheme below fixed it.

Distortion
   THD at 2 MHz is 1.53 % at tt (H2 0.93 %, H3 1.17 %) and 5.1 % at ss_cold. The transconductor is a square-law
   class-A pair, and its tail sits at 0.17 V at ss_cold. The output stages tried since are recorded under Output
   stage attempts.

Read spread under mismatch
   In the ten mismatch samples the test-mode read of state 4 lies between 8 % below and 10 % above the g of a
   separate cdta, and the trimmed edge spreads from 5.69 to 6.39 MHz. The read sees one state only, so the mismatch
   between that state and the ladder's mean is trimmed in. The project row edge_mismatch now holds the edge over
   the same run. It was met once the units matched and the force string's resistors carried mult (CDTA, Units
   apart in g).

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
   multiplies the offset of z7 by 5.25. The later trace (Rest level of vout) found the cause in the common-mode
   current of the units' outputs rather than in their z-node current balance.

Read against the x output resistance
   The read through the pad lies 1.9 to 2.3 % below the unit's own g (first CI run). With one unit at code 7 and z
   stepped by 0.06 VDD, the tester's 100 Ohm and the pad gate alone take 0.94 % off g, since x+ moves 12.9 mV
   against an output resistance near 20 kOhm. With x- on the dump string's 0.8 kOhm as well the loss is 1.66 %, and
   a 100 Ohm dump would leave 1.03 %. The switches alone cannot bring the read within 0.5 % at this output
   resistance, so the read stays open until the units' outputs are redrawn.

Dump impedance in the read
   Once g of x- matched g of x+, the trimmed edge followed the unit's g, and the read's own error showed in the edge
   prediction: -3.13 % of read error and 3.53 % of prediction error at ss_cold (filter bench, no mismatch samples).
   x- moving against the dump string's 0.8 kOhm during a read reaches x+ through the pair's tail. The dump string
   is 200 Ohm at its tap, 1.2 mA while a state is selected, and the read error is -1.81, -2.61 and -1.44 % at tt,
   ss_cold and ff_hot, with prediction errors of 1.16, 2.66 and 0.97 %. The rest of the read error is the pad gate
   and the tester's 100 Ohm against the x output resistance.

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

Transient operating point of the chip
   With the series gates behind a logic gate, the chip's operating point failed gmin and source stepping at
   ss_cold, and the transient that ngspice falls back on runs 10 us by default. The units' reference nodes settle
   with a 1.9 us time constant, so they were left a few mV short, vout came out 0.596 V or 0.720 V in two runs of
   the same deck, and the first read of the trim search drifted. Every command bench now sets the fallback
   transient to 40 us (optran), after which 40 and 60 us give the same vout (0.7417 V) at ss_cold.

Reset in a trim search
   Every ``reset`` re-expands the kit's models for the whole chip, about 18 s. The benches change sources between
   analyses with ``alter`` and the temperature with ``option temp``, and never reset. A PWL source keeps the
   number of points that it was first given, so the idle waveforms repeat the time points of the active ones.

Series gates at the x level
   The series gates were first NMOS-heavy for an x level near 0.7 V. Once the CDTA's inputs moved to
   VDD - 0.25 V the NMOS had no overdrive, the ladder's series resistance rose to kilohms and the filter edge fell to
   4.5 MHz. The series, pad and dump gates are PMOS alone, and the dump level is 0.85 VDD.

Margin of the pad and dump loops
   The stability bench breaks each of test_level's loops at its amplifier's output, with S4 selected, force low and
   the tester holding tpad at VDD through 100 Ohm. Run outside CI on a development copy, the pad loop crossed unity
   at 6.68 MHz with 32.0 degrees of phase margin at tt and at 8.57 MHz with 32.3 degrees at ff_hot, and the dump
   loop had 31.5 and 31.8 degrees. At ss_cold both had 48.8 to 50.0 degrees (design review, R3). The second pole
   was the sense divider's tap, 105 kOhm into the 40 um2 gate of the amplifier's pair, near 7 MHz. A lower divider
   was tried first. 100 kOhm gave 55.2 degrees at tt and 50 kOhm gave 61.5 degrees, but the larger current through
   the sense switch lifted x+ by 13 and 29 mV. A 0.35 pF capacitor across the top resistor of each divider, about
   0.7/0.3 of the gate, cancels the tap's pole and leaves the divider's 3 uA and the x level as they were. The pad
   loop then has 67.7, 76.6 and 66.1 degrees at tt, ss_cold and ff_hot, and the dump loop 66.3, 76.0 and 64.6
   degrees. The filter bench at tt gives the same read as the CI run of commit fe89abe (-0.26 %, code 6, an edge
   of 5.901 MHz). At ss_cold the read moved from -0.769 % to -0.791 % (code 11), because the read is not quite
   settled 1 us after a frame and the capacitors change how it starts. With a 2 us wait in a development copy of
   the filter bench the read is -0.735 % without the capacitors and -0.734 % with them, so about 0.04 % of the
   read error at ss_cold is settling.

Operating point of the stability bench
   With the test level in the deck, two variants of the sense divider (200 kOhm, and 0.5 pF across the top
   resistor) failed gmin and source stepping at tt, and ngspice fell back on a 10 us transient, which left the
   unit's 1.9 us reference node short. In the second the tester current of the operating point was 135.1 uA
   against 138.1 uA at the end of the check transient, and the check failed the run. The deck now sets the
   fallback transient to 40 us (optran), as the command benches do. The divider that was kept converges without
   the fallback at tt, ss_cold and ff_hot, and the operating point and the transient agree within 0.1 %.

Second copy of test_level in the test_mux bench
   Once the two amplifiers stood apart from the rest of test_level, the test_mux bench stopped at every corner with
   undefined parameters (``make crossings`` on commit 1968695). signoff supplies test_mux and test_level with every
   subcircuit of their files, and drops its own cells from the deck's includes, but the deck's include of
   circuit/test_level.spice still defined test_sense, test_amp and test_level_core. ngspice ignored the second
   definitions and lost the parameters of test_level_core. The deck now takes both blocks from signoff alone. CI
   runs this bench for no row, so it did not show there.

Edge prediction at ss_hot_high
   With the read accurate to 0.3 %, the crossing ss_hot_high (ss, 1.62 V, 85 C, resistors and MIM high) keeps code
   11, and g falls from 654.8 uS at 27 C to 631.0 uS at 85 C, so the edge predicted from the 27 C read misses by
   4.34 % against 3 % (``make crossings`` on commit 1968695). On commit 2f2a3da the read lay 3.08 % low there, the
   trim set g higher, and the prediction came to 2.03 %. The drift of -3.6 % from 27 to 85 C is near the -3.3 %
   that res_high_po alone gives a constant-gm core at 85 C, and beyond the plan's +-0.75 % allowance. It was not
   traced further, and the crossing stays listed.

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

Model
-----

Figures in this section come from runs of the model bench at tt (``signoff sim signoff/midlad.toml model``, and the
same bench's functions called on one tt run folder with the code held at 7) and of the model's own testbench.

Icarus too slow for the edge search
   The model first ran its frequency testbench in Icarus. One band-edge search (14 bisections, each tone settled
   for 10 us) took 3 min 54 s at a 0.5 ns step and 21.6 s at a 5 ns step, because Icarus executes the Runge-Kutta
   steps at about 1900 a second. The model bench and the long sweeps now compile the same sources with Verilator
   (0.07 s for one search at a 5 ns step, 8 s to compile), and the controller's testbench keeps Icarus at a 5 ns step. The
   nominal model's edge is 5.9393 MHz at 5 ns and 5.9397 MHz at 2 ns, against 1.0330 times 5.75 MHz (5.9398 MHz).

Parameter names matched with case
   A ``case`` on a string compiled in Icarus 13 but failed at run time (``%cmp/u operand width mismatch``), so every
   line of the parameter file was dropped without an error and the model ran its nominal values. Names are now
   compared in an if-else chain, and an unknown name or a fourth bridge stops the run.

Output stage taken for an excess phase
   The first extraction refused the output stage because its phase at 6 MHz is -13.2 degree, beyond the 10 degree
   that a z-node pole is taken for. That phase is iv_out's own pole, about 6.2 ns with the ADC's network on vout,
   and 1.1 % of gain is lost there. The output stage is now extracted as one pole up to 45 degree.

Block runs slow under the header's HSPICE mode
   The unit run's z sweep took 4 min under signoff and 4.6 s when ngspice was run on the same deck by hand. The
   run folder's .spiceinit selects ``ngbehavior=hsa`` before the netlist is read, and in that mode every dc point of
   these units starts with gmin stepping (the cdta bench shows the same). The sweeps now take 5 mV steps, 41 points
   in the fit of the output shape, and the block runs take about 1 min.

Phase of one output
-------------------

The unit of circuit/cdta.spice holds the sum of its two output phase errors at 5 MHz, but not each output: x+
leads by 0.236, 0.192 and 0.240 degree at tt, ss_cold and ff_hot, and x- lags by 0.217, 0.152 and 0.236 degree
(cdta bench). A positive error is a lead on an ideal integrator, as the bench prints it. The errors were traced on
a scratch copy of the cdta bench that keeps its loading units and runs the AC analysis alone, and three candidate
units were built on a development copy of the cdta and measured with the cdta bench. None of them is in
circuit/cdta.spice.

Trace of the errors
   Each row below is what one group of capacitances adds to the phase error at 5 MHz, found by taking the group
   out of the unit under test while the loading units kept theirs. MIM capacitors were deleted, junctions were
   removed by zero ad, as, pd and ps, and gate capacitances were cancelled by negative capacitors equal to the
   operating point's cgs, cgd and cgb. Each entry gives x+ then x-, in degree. The scratch run reads within
   0.005 degree of the cdta bench.

   ==========================================  ===============  ===============  ===============
   capacitance                                 tt               ss_cold          ff_hot
   ==========================================  ===============  ===============  ===============
   p input drive node (128 fF, common gate)    -0.132 -0.131    -0.135 -0.135    -0.137 -0.136
   own x node (drain junction of the load)     -0.024 -0.024    -0.028 -0.028    -0.020 -0.020
   pair tail (tail drain and gate, pair)       -0.102 +0.096    -0.188 +0.185    -0.083 +0.077
   replica tail                                +0.101 -0.100    +0.189 -0.188    +0.082 -0.082
   load gate node (loads and replica)          -0.059 +0.053    -0.138 +0.130    -0.048 +0.045
   xlead, z to tail, 53 fF                     +0.040 -0.042    +0.046 -0.050    +0.036 -0.038
   xfeed, z to x+, 0.2 pF                      +0.447 +0.003    +0.494 +0.003    +0.426 +0.004
   other devices                               -0.006 -0.005    -0.007 -0.005    -0.008 -0.006
   not attributed                              -0.029 -0.066    -0.038 -0.060    -0.013 -0.084
   total, scratch run                          +0.236 -0.217    +0.195 -0.149    +0.235 -0.241
   ==========================================  ===============  ===============  ===============

   The regulation loop of the p input lags both outputs alike by 0.13 degree at every corner, through its drive
   node, whose 128 fF compensation and the common-gate device's gate set its pole. The x nodes add 0.02 to 0.03
   degree each. xfeed makes up the lag of both outputs on x+ alone, so the sum meets and each output misses by
   about half of xfeed's lead.

   The pair's tail lags x+ and leads x- by equal amounts, and the replica's tail, which has the same pole, cancels
   it within 0.006 degree. The load gate node carries the replica's copy of the tail's common-mode current to
   both loads. Its pole delays that copy, and the tail's common-mode current reaches x+ and x- in quadrature with
   opposite signs. The term is largest at ss_cold, where the tail comes within 46 mV of the edge of saturation over
   the 2 MHz swing, and it is the part of the error that moves most between corners. xlead leads x+ and lags x-.

   The unattributed rest includes the phase advance of about 0.04 degree that r_z (2.7 to 2.9 MOhm) gives an integrator on
   15 pF, the transcapacitances that two-terminal cancellation leaves, and the bench's output path. It was not
   split further. Without the 2.4 pF reference bypass both outputs move by -3.8 to -5.0 degree. The bypass is not a
   lag of its own and is left out of the table.

Tail balance
   A capacitance from the tail to ground lags x+ and leads x- by the same amount and leaves the sum unchanged, so
   it can split xfeed's lead evenly between the two outputs. Every attempt removes xlead, which works the other
   way, and adds a tail capacitor sized so that x+ and x- meet at ss_cold. xfeed is then trimmed for the sum.

Attempt 1, a MIM capacitor on the tail
   A 10 um square MIM runs from the tail to vss and xfeed is 9.7 um. xfeed and the tail capacitor are both MIM
   against the same g, so their balance holds over the MIM corners, but the load gate node does not follow. The
   difference between x+ and x- is -0.019 degree at ss_cold, 0.122 at tt and 0.170 at ff_hot, and x- at ff_hot
   comes within 0.003 degree of its 0.1 degree budget.

Attempt 2, a quarter-scale replica
   The replica that biases the loads was doubled to a quarter of the main pair (replica tail 8 fingers at
   100 uA, replica pair, cascode and load doubled, the loads twice the replica load each), which speeds up the
   load gate node at the same current density. The tail MIM is 12.8 um and xfeed 9.7 um. The spread of x+ less x-
   over the corners is 0.117 degree against 0.188 in attempt 1, and the unit draws 46 uA more.

Attempt 3, a pfet capacitor on the tail
   Attempt 2 with the tail capacitor made as a pfet gate (two fingers of 6.5/4 um, source, drain and well on vdd,
   inverted at every corner) and xfeed at 9.8 um. The MIM is about 11 % low at ff_hot and 11.5 % high at ss_cold,
   and the pfet's gate does not follow it, so against xfeed the tail capacitor grows at ff_hot and shrinks at
   ss_cold, which is the direction that the load gate node needs. In the trace of this candidate the pfet lags x+
   by 0.188 degree at ss_cold and 0.218 degree at ff_hot, and the load gate node gives -0.071 and +0.064 degree at
   ss_cold and -0.024 and +0.021 degree at ff_hot, half of the unit's. Each output stays within 0.015 degree at
   5 MHz at every corner.

   ==========================  =========  =========  =========  =========  ==============
   figure (cdta bench)         unit       attempt 1  attempt 2  attempt 3  target
   ==========================  =========  =========  =========  =========  ==============
   phase_err_5m_deg, tt        +0.236     +0.056     +0.018     +0.002     +-0.1
   phase_err_5m_deg, ss_cold   +0.192     -0.003     -0.005     +0.006     +-0.03
   phase_err_5m_deg, ff_hot    +0.240     +0.073     +0.035     -0.007     +-0.1
   phase_xn_5m_deg, tt         -0.217     -0.066     -0.029     -0.005     +-0.1
   phase_xn_5m_deg, ss_cold    -0.152     +0.015     +0.015     +0.014     +-0.03
   phase_xn_5m_deg, ff_hot     -0.236     -0.097     -0.062     -0.012     +-0.1
   loop_phase_5m_deg, tt       +0.019     -0.010     -0.012     -0.003     +-0.05
   loop_phase_5m_deg, ss_cold  +0.041     +0.012     +0.011     +0.020     +-0.05
   loop_phase_5m_deg, ff_hot   +0.005     -0.024     -0.027     -0.019     +-0.05
   phase_err_6m_deg, ss_cold   +0.210     -0.024     -0.022     -0.010
   phase_xn_6m_deg, ss_cold    -0.190     +0.011     +0.007     +0.006
   idd_ua, tt                  920        920        968        968        1000
   idd_ua, ff_hot              946        946        995        995        1000
   cz_pf, tt                   0.271      0.228      0.230      0.234
   ==========================  =========  =========  =========  =========  ==============

Attempt 3 against the unit's budgets
   No attempt changes a DC figure of the unit, since the capacitors carry no current and the quarter-scale replica
   runs at the same current density as before. At tt, ss_cold and ff_hot g is 661.5, 655.7 and 633.8 uS, the x- to
   x+ ratio 0.9995, 0.9997 and 0.9989, the z offset -2.9, -0.9 and -6.8 mV, the z-node current balance -0.18,
   -0.13 and -0.28 uA, the smallest output margin 103, 90 and 135 mV, the tail's margin 169, 46 and 293 mV, and
   THD of x at 2 MHz 0.46, 0.62 and 0.42 %, for the unit and for every attempt. The z offset at ff_hot misses its
   5 mV as it does in the unit. Over the ten samples of the matching bench at tt the mean sigma(g)/g is 0.442 %
   for attempt 3 and 0.443 % for the unit, and the mean sigma of the x- to x+ ratio 0.232 % against 0.254 %.

   Attempt 3 meets the phase of each output and the loop sum with margin at the three corners, and draws 968 uA
   at tt and 995 uA at ff_hot. It is not in the unit because the drawn core would have to change with it: xlead
   goes, xfeed shrinks to 9.8 um, a pfet of 52 um2 of gate in its own well on vdd joins the tail, and the replica
   gains four tail fingers of 13.6/1 um, one finger of each replica pair device, ten cascode fingers and four load
   fingers. z then carries about 37 fF less at tt, which the ladder's integrating capacitors take up. The drawn
   core lost 0.046 to 0.050 degree of loop sum against its schematic (Drawn core), so xfeed and the tail capacitor
   must be set again on the extraction of the redrawn core.

Attempt 3 at the crossings
   The cdta bench was run on attempt 3 at the four crossings of Crossings. Each entry gives x+, x- and their sum
   at 5 MHz in degree, with the unit's figures from Crossings (commit 2f2a3da) beside them.

   ==============  ========================  ========================
   crossing        attempt 3                 unit
   ==============  ========================  ========================
   ss_cold_low     -0.039  +0.054  +0.015    +0.131  -0.099  +0.031
   ss_hot_high     +0.056  -0.017  +0.040    +0.252  -0.184  +0.068
   ff_hot_low_vdd  +0.028  -0.121  -0.092    +0.251  -0.315  -0.064
   ff_cold_low     -0.019  +0.013  -0.005    +0.195  -0.181  +0.013
   ==============  ========================  ========================

   Each output comes nearer zero at every crossing, but the loop sum at ff_hot_low_vdd falls from -0.064 to
   -0.092 degree, mostly because xfeed was cut from 10.04 to 9.8 um to centre the sum on the locked corners. That
   crossing already misses on the unit's loop sum, and a candidate for the unit has to be centred with it in
   view.

Output noise
------------

The noise bench gives 42.1 dB at tt against the 60 dB of the stretch row noise, with 0.28 V rms as full scale and
the noise integrated at vout from 1 kHz to 5.75 MHz. The figures in this section come from runs made outside CI on
commit b7d71bc, with S2 simulated from the extraction of the drawn cdta_l1. Each attempt was built on a
development copy of circuit/cdta.spice that was used for its runs and not kept, so it changes the six schematic
units and leaves S2 as drawn. None of the attempts is in circuit/cdta.spice.

===========================  ================================  ===============  ==============================
figures                      bench                             corner           netlist
===========================  ================================  ===============  ==============================
unit                         noise (no samples), cdta          tt               circuit/cdta.spice
attempt 1, 2 or 3            noise (no samples), cdta          tt               the attempt's development copy
split by band and by source  copy of the noise bench's deck    tt               that of the run it copies
unit and attempt 3           cdta                              ss_cold, ff_hot  circuit/cdta.spice, attempt 3
===========================  ================================  ===============  ==============================

The split comes from a copy of the deck in the noise bench's run folder that repeats the noise analysis from
1 kHz to 100 kHz and from 100 kHz to 5.75 MHz and writes the spectrum. It reads the same total as the bench.

Spectrum of the unit
   Of the 2191 uV rms at vout, 985 uV lies below 100 kHz and 1957 uV above, so 20 % of the power is below
   100 kHz. The density is 11.8 uV per root hertz at 1 kHz, 1.79 at 100 kHz and 0.85 at 1 MHz, levels off near
   0.74 from 2 to 4 MHz and rises to 0.89 at 5.6 MHz with the passband's edge. The band split understates the
   flicker noise, which above 100 kHz is as large as the channel noise (1343 against 1403 uV). By source, the
   flicker noise of the MOSFETs gives 1647 uV (57 % of the power) and their channel noise 1414 uV (42 %).

   The replica tails of the six schematic units give 1357 uV, of which 976 uV is flicker and 943 uV channel
   noise, so longer gates alone can take at most half of their power. The replica loads give 592 uV, 532 uV of it
   channel noise. The noise current of a replica device is copied four times larger into each load. The replica
   tail therefore puts about eight times the power of the main tail (465 uV) on vout, because each output takes
   half of the main tail's noise current and four times the replica tail's. At the same current density the
   replica's noise power at the outputs scales with the load to replica ratio.

   The bench groups S2's devices by their extracted instance names, so S2 is not in cdta.xreplica_tail. Its four
   replica tail fingers give 280 uV each (559 uV together), and the replica and ig diode of S2 give 609 uV. The
   replicas of all seven units give 1613 uV and everything else 1482 uV.

Attempt 1, a longer tail mirror
   The ig diode, the replica tail and the main tail are L = 2 um with their width doubled to 27.2 um, which keeps
   the current density and both mirror ratios and gives each device four times its gate area. The flicker noise
   of the replica tails fell from 976 to 503 uV while their channel noise stayed at 967 uV, and the main tail's
   flicker noise fell from 334 to 172 uV. The gate area of the main tail grows from 435 to 1741 um2, and its
   drain junction doubles.

   ======================  ===========================  ===========================  ==============
   figure                  unit                         attempt 1                    budget
   ======================  ===========================  ===========================  ==============
   snr_db                  42.13                        42.84                        60 (stretch)
   noise_uv                2191                         2019
   first group, uV         cdta.xreplica_tail 1357      cdta.xreplica_tail 1091
   second group, uV        cdta.xreplica_load 592       cdta.xreplica_load 592
   third group, uV         cdta.xpair_ref 479           cdta.xpair_ref 479
   g_us                    661.53                       662.75
   ratio_xn_xp             0.99954                      0.99956                      0.998 to 1.002
   loop_phase_5m_deg       +0.019                       +0.010                       +-0.05
   iz_balance_ua           -0.183                       -0.183                       +-0.3
   idd_ua                  920.3                        922.2                        1000
   ======================  ===========================  ===========================  ==============

Attempt 2, a quarter-scale replica
   The replica is doubled as in attempt 2 of Phase of one output, without that attempt's tail capacitor. The
   replica tail has eight fingers (100 uA from the four-finger ig diode), the replica pair two fingers a side,
   the replica cascode 20 and the replica load eight, so that each load is twice the replica load. The flicker
   and channel noise of the replica tails both fell by half in power (690 and 667 uV) and the replica loads fell
   to 419 uV, as the ratio of two predicts. The phase of each output at 5 MHz moves by 0.03 degree (x+ +0.267,
   x- -0.250 degree), while their sum holds.

   ======================  ===========================  ===========================  ==============
   figure                  unit                         attempt 2                    budget
   ======================  ===========================  ===========================  ==============
   snr_db                  42.13                        43.31                        60 (stretch)
   noise_uv                2191                         1913
   first group, uV         cdta.xreplica_tail 1357      cdta.xreplica_tail 960
   second group, uV        cdta.xreplica_load 592       cdta.xpair_ref 479
   third group, uV         cdta.xpair_ref 479           cdta.xpair_z 476
   g_us                    661.53                       661.53
   ratio_xn_xp             0.99954                      0.99954                      0.998 to 1.002
   loop_phase_5m_deg       +0.019                       +0.017                       +-0.05
   iz_balance_ua           -0.183                       -0.183                       +-0.3
   idd_ua                  920.3                        968.3                        1000
   ======================  ===========================  ===========================  ==============

Attempt 3, both
   Attempts 1 and 2 together, with the replica tail as eight fingers of 27.2/2 um. The replica tails give 771 uV
   (356 uV flicker and 684 uV channel noise) and the replica loads 419 uV. The replica of the six units is then
   898 uV against the unchanged 609 uV of S2.

   ======================  ===========================  ===========================  ==============
   figure                  unit                         attempt 3                    budget
   ======================  ===========================  ===========================  ==============
   snr_db                  42.13                        43.81                        60 (stretch)
   noise_uv                2191                         1806
   first group, uV         cdta.xreplica_tail 1357      cdta.xreplica_tail 771
   second group, uV        cdta.xreplica_load 592       cdta.xpair_ref 479
   third group, uV         cdta.xpair_ref 479           cdta.xpair_z 474
   g_us                    661.53                       662.75
   ratio_xn_xp             0.99954                      0.99956                      0.998 to 1.002
   loop_phase_5m_deg       +0.019                       +0.008                       +-0.05
   iz_balance_ua           -0.183                       -0.183                       +-0.3
   idd_ua                  920.3                        970.4                        1000
   ======================  ===========================  ===========================  ==============

   Attempt 3 keeps the unit's budgets at ss_cold and ff_hot as well. At ff_hot it draws 997 uA, 51 uA more than
   the unit and 3 uA under the limit.

   =================  ==========================  ==========================
   figure             unit, ss_cold and ff_hot    attempt 3, ss_cold and ff_hot
   =================  ==========================  ==========================
   g_us               655.75   633.82             657.83   634.74
   ratio_xn_xp        0.99969  0.99885            0.99962  0.99889
   loop_phase_5m_deg  +0.041   +0.005             +0.029   -0.010
   iz_balance_ua      -0.130   -0.281             -0.130   -0.281
   idd_ua             892.7    946.2              942.3    997.2
   tail margin, mV    45.6     292.8              46.2     292.1
   =================  ==========================  ==========================

Reach of the class-A unit
   With every replica device of the seven units taken out of the sum, 1482 uV is left in the unit's run, an SNR
   of 45.5 dB, and 1444 uV (45.8 dB) in attempt 3's. Most of that rest is flicker noise (1214 uV in the unit's
   run), from the pair (468 uV a side), the z mirror (324 uV a side), the p input's sense diode (375 uV) and the
   bias block's xm1 (315 uV). Without the flicker noise 851 uV remains (50.4 dB), mainly channel noise. The units
   give 682 uV of it (the main tail 323 uV, the z mirror 220 uV a side, the loads 164 uV a side and the input
   current sources 141 uV a side), the bias block 357 uV and the output stage 351 uV. A class-A unit
   whose replica adds nothing and whose flicker noise is made negligible by gate area therefore reaches about
   50 dB. Attempt 3 on S2 as well, scaled from the six units rather than run, would give about 44.1 dB.

   The ladder at these capacitors sets a far lower floor. With the simulated inductors open, the last node of the
   prototype sees 21.6 pF (c7, with cb3 in series with the rest of the node capacitors), whose kT/C is 13.9 uV
   rms at 27 C, or 73 uV at vout through the output stage's r_f g_o of 5.25. That is an SNR of 72 dB, and the
   white remainder of the active ladder lies 21 dB above it. Noise power falls as 1/C when the capacitors and
   every current are scaled together, so closing the last 10 dB to 60 dB by scaling alone would take ten times
   both, well beyond the 16 mW limit. A 60 dB unit needs the replica's noise off the loads, its flicker noise
   made negligible and a white noise factor near 10 dB lower, which the class-A pair with common-gate inputs at
   these currents does not give.

Rest level of vout
------------------

Figures in this section come from the filter bench after trim without mismatch samples, from a dc trace of the
filter bench's own deck (its read at temperature, then the operating point with every z, x and p level, each
unit's reference and the current in each series gate), from the iv_out bench, and from one unit run alone at the
chip's trim code from a copy of the bias block, with both outputs held at its own p level.

Common-mode output current in the ladder
   At z = ref both outputs of a unit source the same current, 1.96, 0.86 and 4.50 uA at tt, ss_cold and ff_hot for
   the unit alone at codes 7, 12 and 2, and 1.98, 1.22 to 1.36 and 4.50 uA in the chip. This is the zero-current
   z offset of the unit (x+ carries no current at -2.89, -1.25 and -6.82 mV, x- at the opposite level). Thirteen of
   the fourteen outputs feed p inputs and only the termination of S7 feeds an n input, so every z node but z7
   collects this current twice. The ladder's dc equations put the sum of the offset currents into all seven z
   nodes, over 2g, on z7, which makes 12a/(2g) = 6a/g for a current a in each output. Each series-arm state lifts
   the z levels after it by 2a/g (5.9 mV at tt and 13.9 mV at ff_hot), while z1 stays within 0.3 mV of its
   reference. The parts below close on the traced z7 within 0.01 mV. They are given at vout through the iv_out
   bench's gain (5.32, 5.09 and 5.57).

   ===============================================  =========  =========  =========
   part of vout_mid_mv, mV                          tt         ss_cold    ff_hot
   ===============================================  =========  =========  =========
   common-mode output currents of the units         +93.3      +58.1      +228.0
   differential output offsets                      +0.3       +0.6       +1.0
   z-node current balances                          -5.2       -10.2      -9.2
   bench's input source                             -0.1       -0.2       +0.3
   units' reference against iv_out's divider        -0.9       -0.9       -1.2
   iv_out's own offset (iv_out bench)               +3.9       -1.3       +5.0
   remainder                                        +0.9       +0.8       +1.3
   vout_mid_mv (filter bench)                       +92.1      +47.0      +225.2
   z7 less its reference, mV                        16.59      9.50       39.49
   ===============================================  =========  =========  =========

   The series gates carry up to 13.4, 7.8 and 30.9 uA with at most 0.94, 0.80 and 1.73 mV across them, so each x
   node sits within 2 mV of the p input that it feeds, and the x output conductance (about 55 uS) carries under
   0.1 uA against the neighbouring input levels. The test-mode gates leak under 10 nA into x and z. At ss_cold the
   chip's operating point comes from the 40 us transient fallback, as in the filter bench (120 us gave the same
   vout). There the chip's ii gate lies 4.8 mV below that of the bias block alone and the p level 6.8 mV above, which
   raises the common-mode current from 0.86 to about 1.3 uA and the balances from -0.13 to about -0.5 uA. The older
   figure of 34 mV a series-arm state at ff_hot (Output rest level) was taken at code 7.

   The common-mode current is the replica-biased loads' current above half the pair's. xreplica_cascode holds the
   replica load's drain 35.6, 17.9 and 78.7 mV above the x level, against about 55 uS of output conductance. The
   cause is therefore inside the unit, and the plan's budget, which counts the zero-current z level of z7 once, does
   not hold for this routing. The rest level needs a within about +-0.8 uA at every corner, which is a zero-current
   z level within about +-1.2 mV rather than +-5 mV.

Attempt 1, dc level of the output stage from z1
   At dc the series arms are shorts and z1 carries the same signal as z7 with none of the common-mode part. The
   output stage's input was taken from z7 through 20 pF and from z1 through 5 MOhm, a crossover near 1.6 kHz,
   which moves the ideal ladder's gain by 0.007 dB at 100 kHz (a crossover at 32 kHz would move it by 0.13 dB).
   vout rested 40.4, 19.3 and 3.5 mV above VDD/2 at tt, ss_cold and ff_hot, with a passband deviation of 0.127,
   0.129 and 0.098 dB, an edge prediction error of 1.15, 2.96 and 1.36 %, a read error of -1.61, -3.08 and
   -1.37 % and a transresistance of 3.89, 3.71 and 4.20 kOhm. Only ff_hot shows the circuit's dc level. With the
   network the chip's operating point no longer converged at tt, and at ss_cold it never does, so both figures come
   from the 40 us transient fallback, within which the 100 us crossover does not settle. A crossover that settles
   there would cost the passband. Not kept.

Attempt 2, iv_out's reference raised
   iv_out's divider was made 17 units over 24 (0.7083 VDD), a fixed lift of 0.0083 VDD (15 mV at tt) at its input.
   vout rested 12.2, -21.9 and 133.0 mV from VDD/2, with a passband deviation of 0.122, 0.123 and 0.092 dB, an edge
   prediction error of 1.15, 2.96 and 1.36 % and a read error of -1.87, -2.82 and -1.37 %. The lift that z7 needs
   runs from 9 mV at ss_cold to 40 mV at ff_hot, against +-9.5 mV of window, so no fixed reference covers the three
   corners. Not kept. Moving vout toward VDD/2 alone raised the edge by 0.7 kHz at tt, so any fix of this row can be
   expected to add about 0.01 % to the edge prediction error.

Attempt 3, three states into n inputs
   The common-mode part of z7 is a times the outputs into p inputs less those into n inputs, over 2g. On a scratch
   copy of the chip, S1 fed its x+ into n1 and its x- into n2, and S4 and S5 fed x+ into the previous state's n and
   x- into the next one's, which leaves seven outputs on each kind of input with the same signs in the ladder. vout
   rested -2.1, -5.2 and -4.8 mV from VDD/2, but the passband deviation rose to 0.268, 0.302 and 0.167 dB, the edge
   to 6.170, 5.553 and 6.781 MHz and the edge prediction error to 1.91, 2.99 and 2.51 %. The likely cause is the n
   path, which passes the unit's cascoded NMOS mirror, a lag that the unit's lead capacitors were not sized for. Not
   kept, and the routing of the project is unchanged.

Replica cascode of the unit
   These figures come from one unit alone at the chip's codes, with xreplica_cascode of 10 fingers (as drawn) and
   of 20, 30 and 40 fingers. Common-mode output current at z = ref, uA:

   =========  =========  =========  =========
   fingers    tt         ss_cold    ff_hot
   =========  =========  =========  =========
   10         +1.96      +0.86      +4.50
   20         -0.29      -1.22      +1.52
   30         -1.34      -2.19      +0.20
   40         -2.02      -2.82      -0.64
   =========  =========  =========  =========

   Twenty fingers give the cascode the current density of xreplica, and g stays within 0.1 %. The current still
   spreads by 2.2 to 3.6 uA over the corners at every size, so a size alone cannot hold +-0.8 uA. The replica
   pair's drains sit at the load gate (0.46 V at ss_cold, 0.99 V at ff_hot) while the output pair's sit at x, and
   the replica load's drain sits a cascode's V_SG above level. Both have to follow the outputs' drain voltages
   over the corners before the rest level can be met.

Read error
----------

Figures in this section come from the filter bench without mismatch samples, or from development decks built from
its runs. A development deck holds one unit with its own test_mux and test_level at code 12 and 27 C with ss
devices at 1.62 V, with ideal control levels and the parts of the read path taken out one at a time, or the whole
chip with the controller replaced by ideal levels and the read transient of the bench.

Parts of the read error at ss_cold
   Before the changes below, the read lay 3.08 % below the isolated unit at ss_cold (code 12). Against the same unit
   with ideal levels (673.95 uS), the tester's 100 Ohm and the pad gate took 1.51 % off g, because x+ moved 13.0 mV
   between the two forced levels. The dump took 0.79 %, because x- moved 51 mV, 13.5 mV of it on the dump string and
   the rest in the one-finger dump gate. Both together took 2.28 %, and the one-unit read was 2.19 % low, since the
   force string alone gives a step 0.08 % long. In the whole chip the selected unit's p input carries 16.2 uA from
   the x+ of S3 and the x- of S5, which leaves its z through the force gate. That gate drops 2.1 mV at the low level
   and 1.3 mV at the high level, so the z step came out 0.53 % short. The isolated unit of the filter bench read
   675.49 uS, 0.23 % above the same unit at the same code in the development decks (673.5 to 674.0 uS). These parts
   add to -3.03 %.

Attempt 1, regulated pad bus and dump
   The pad gates of the seven states now meet on a pad bus. In test_level an amplifier (an NMOS pair with a PMOS
   mirror) compares the selected x+, brought through a sense switch that carries only its divider's 3 uA, with a
   tap at 0.85 vdd, and drives a PMOS from tpad into the pad bus against a fixed 100 uA sink. The tester holds tpad
   at vdd. A second amplifier holds x- at the same level by driving a PMOS from vdd into the dump against a second
   sink. The x level is divided to 0.7 of itself at the amplifier inputs, because an NMOS pair at 0.85 vdd leaves
   no drain headroom under a PMOS mirror at ss. The sense switches sit in test_level, so that test_mux keeps its
   ports. In the whole chip at ss_cold (code 12), x+ now moves 1.45 mV and x- 0.74 mV between the two levels, and
   the z step is still 0.53 % short. The first version of the reference string (2.5 MOhm) had not settled 0.7 us
   after the first frame and the trim went to code 0. At 250 kOhm the filter bench gives a read error of -0.26 %,
   -0.77 % and -0.19 % at tt, ss_cold and ff_hot, and edge prediction errors of 0.41, 0.40 and 0.17 %. vout rests
   73, 34 and 225 mV above VDD/2, and the passband deviation at ff_hot is 0.103 dB. The test_mux bench holds the
   dump at 1.540, 1.402 and 1.693 V, and test_level draws 3.16, 2.60 and 3.82 mA while a state is selected. The trim now keeps code 11 at ss_cold rather than 12, and code 6 at tt, so the edge falls to 5.90 and
   5.36 MHz and the passband deviation, which is taken up to 5.0 MHz, rises to 0.147 and 0.171 dB.

Attempt 2, regulated force bus
   A third amplifier was to sense the selected z and drive the force bus from vdd against a sink, so that the force
   string's tap becomes a reference that carries no current. In the whole chip at ss_cold (code 12) the force bus
   rests at vdd outside reads, z rose to 1.54 V when the force gate closed, the NMOS pair left its input range and
   the loop stayed there. The z regulation is not in the design, and the 0.53 % of z step at ss_cold stays open.
   It needs a start from the string's tap rather than from vdd, or a force gate whose resistance is the same at both
   levels.

Attempt 3, a force gate with more overdrive
   The force gate's pfet was 200 um at L = 0.25 um. At ss_cold its source sits at the force level near 1.13 V, about
   0.1 V above its threshold, so it measured 130 Ohm at the low level and 80 Ohm at the high level, and the stray z
   current dropped 0.8 mV more at one level than at the other. At L = 0.15 um the gate is 58 Ohm at ss_cold and the
   filter bench read -0.34 % there, but its off current at ff_hot is 336 nA a unit with the gate and source at vdd,
   and pd_current rose from 9.38 to 11.54 uA (power bench, ff_hot). At L = 0.18 um the off current is 3.9 nA for
   200 um, and 76 Ohm at ss_cold in a dc run of the device alone, so the gate is 300 um wide (about 51 Ohm). Its junction
   adds 0.05 pF on each z node, 0.17 pF for test_mux in all, which cz_unit takes off the schematic units' integrating
   capacitors. CL1 inside the drawn core keeps its value, so S2 carries 0.05 pF (0.3 %) more than its share until
   the core is drawn again. The filter bench gives a read error of -0.14 %, -0.07 % and -0.12 % at tt, ss_cold and
   ff_hot (kept codes 6, 11 and 2 as before), and edge prediction errors of 0.57, 0.06 and 0.05 %. The power bench
   gives 9.41 uA in power-down at ff_hot. These runs were made outside CI on the commit that holds the change,
   without mismatch samples.

Reference of the read at the solver's tolerance
   The filter bench sets the read against g_iso, the g of an isolated unit at the same code, taken from a dc sweep
   of the whole deck at two forced levels. Every dc point of that deck falls back on a transient operating point,
   and at the default tolerance g_iso came out 655.45 uS and 657.22 uS at ss_cold in two runs whose isolated unit
   was the same (filter bench outside CI, with the force gate above, before and after the test level's speed-up
   capacitors), so the read error moved from -0.07 % to -0.37 % while the read itself moved by 0.002 %. A copy of
   the deck with the dc sweep alone gave 656.59 uS at the default tolerance and 655.70 uS at reltol 1e-6, the same
   to six digits with a 40 us and a 200 us fallback transient. The bench now sets reltol to 1e-6 for that sweep,
   and at ss_cold gives 656.34 uS and a read error of -0.23 % (code 11). The 0.1 % between the whole run and the
   dc-only copy was not traced.

Sources of distortion
---------------------

Figures in this section come from the thd bench at tt and ss_cold on commit f643c0c, run outside CI without
mismatch samples, and from the trace script of commit f8c5282 run by hand on each of its run folders::

    signoff sim signoff/midlad.toml thd --corner ss_cold --samples 0 --out RUN
    build/venv/bin/python3 bench/thd_trace.py RUN/spec/thd/ss_cold [--code N]

The script repeats the bench's 2 MHz transient (100 uA peak) at the kept code, or at the code given, with the drain
current, v_ds and v_dsat of every signal device of the seven units and of iv_out saved, and reads the harmonics
from the same eight periods as the bench. A second run at the same code gives the small-signal transfer from a
current into each p input, and into n7, to vout at 4, 6, 8 and 10 MHz. The own part of a block is the harmonic of
its output that its linear response to its input, scaled at the fundamental, does not explain. For a
transconductor this is the output current (the load's current less the pair device's) against z less ref, for a p
input the common-gate current into z against the currents into p, and for iv_out vout against z7 less its level,
with iv_out's gain at the harmonic from the second run. Each part is carried to vout by the transfer from the node
where it enters the ladder, and the parts are added as phasors. S2 is simulated from its extraction, so its devices
are found by their nets, and one finger of each is saved and scaled by the finger count. The series gates cannot
give the x currents, because ngspice reports a drain current in the direction of the channel current, so a gate
whose current reverses reads as the magnitude of its current.

Parts of vout's harmonics
   The thd bench gives 0.953 % at tt (code 6, H2 0.050 %, H3 0.895 %) and 1.484 % at ss_cold (code 11, H2
   1.388 %, H3 0.381 %), the same figures as the CI run of fe89abe. The parts, in percent of vout's fundamental:

   ========================  ==========  ==========  ==========  ==========  ==========
   part                      tt H2       tt H3       code 7 H3   ss_cold H2  ss_cold H3
   ========================  ==========  ==========  ==========  ==========  ==========
   S1 outputs                0.041       0.105       0.145       0.117       0.007
   S2 outputs                0.046       0.348       0.508       0.325       0.023
   S3 outputs                0.037       0.296       0.428       0.247       0.024
   S4 outputs                0.056       0.523       0.633       0.285       0.062
   S5 outputs                0.043       0.864       0.752       0.237       0.400
   S6 outputs                0.055       0.609       0.400       0.102       0.421
   S7 outputs                0.171       0.777       0.593       0.226       0.472
   outputs of all units      0.095       1.010       1.529       1.272       0.498
   inputs of all units       0.022       0.146       0.205       0.012       0.022
   iv_out                    0.108       0.087       0.081       0.264       0.156
   sum of the parts          0.047       0.940       1.479       1.544       0.400
   vout                      0.050       0.896       1.438       1.384       0.385
   vout less the sum         0.070       0.056       0.047       0.201       0.014
   ========================  ==========  ==========  ==========  ==========  ==========

   Both harmonics come from the units' transconductors. At tt their own H3 is 0.22 to 0.44 % of each output
   current (97 to 270 nA), about 1.5 times the v^2/(32 V_ov^2) of an ideal square-law pair with V_ov =
   I_tail/(2g) = 0.31 V, which gives 0.15 to 0.30 % for the 67 to 96 mV that z swings. A p input adds at most 27 nA and iv_out 0.09 % at vout. S4 to S7 weigh most, because the transfer to
   vout at 6 MHz peaks at p6, 23.5 kOhm against 2.7 kOhm at 4 MHz. The z nodes and output currents carry 0.8 to
   3.0 % of H3 against their own fundamentals, almost all of it the ladder's response at 6 MHz to the units' own
   parts, so the harmonic of a node does not tell where it is made. At ss_cold the units' outputs give 1.27 % of
   H2 and iv_out 0.26 %, nearly in phase, and the inputs 0.01 %.

   At code 7 (tt) the own H3 of the transconductors falls to 78 to 227 nA, since the tail current is larger, but
   the higher edge raises the transfer at 6 MHz from p1 to p5 by 1.3 to 1.9 times (p1 from 3.8 to 7.4 kOhm, p2
   from 7.4 to 13.1 kOhm), and H3 at vout rises from 0.90 to 1.44 %. The thd bench now runs this case at tt as row
   thd_code_up, which is pending at 1.470 %.

Tail conductance at ss_cold
   H2 of the outputs lies in the pair's differential current, 93 to 239 nA at ss_cold against 25 to 91 nA at tt.
   The common-mode current of the outputs (the loads' mean less half the tail) carries 14 to 29 nA, since the
   replica-biased loads take out most of the tail's own H2 (233 to 457 nA). The tail's node follows z with 26 to
   38 mV peak. At ss_cold the tail sits at a mean v_ds of 171 to 174 mV against 83 mV of v_dsat, 53 to 62 mV from
   the edge at the low end of the swing, and its current follows its node with 145 to 151 uS, 4.0 to 5.7 uA peak
   (1.1 to 1.6 % of 355 uA). At tt it sits at 309 to 316 mV with 58 to 59 uS and 1.6 to 2.3 uA. The pair's g follows
   the root of its tail current, so the tail current's fundamental multiplies the differential current. A quarter
   of the differential current times the tail current's fundamental over its mean gives 123 to 252 nA at ss_cold,
   within 6 degrees of the measured H2 in every unit and between 10 % below and 70 % above it. At tt the same
   estimate lies 0 to 154 degrees from the measured H2, which is small there and not set by the tail alone.

   No signal device leaves saturation by v_dsat over the period at ss_cold. The least margins are on the p
   common-gate inputs (22 to 57 mV, whose own parts are at most 7 nA), on iv_out's first-stage tail xa5 (29 mV,
   41 mV on average) and on the units' tails and replica tails (52 to 62 mV). The device behind H2 at ss_cold is
   therefore xtail of every unit, through its output conductance near the edge of saturation, and the even order
   follows the corner's headroom rather than a clipping device. The circuit is not changed here.

Tail sizes against H2
   Since the tail's conductance sets H2 at ss_cold, three tail sizes were run on the cdta bench at ss_cold outside CI, on
   development copies of the unit, with the ig diode and the replica tail scaled alike so that the currents hold,
   and H2 and H3 of x+ printed apart. The present tail (32 fingers of 13.6/1 um) gives H2 0.37 % and H3 0.50 %
   (THD 0.62 %) with 45.6 mV of tail margin at z - 0.1 V. At L = 2 um and the same W/L the margin is 46.2 mV and
   H2 rises to 0.46 %, because the tail sits near the edge of saturation, where its conductance comes from the
   transition out of triode rather than from channel-length modulation. At L = 1.5 um THD is 0.63 %. With 48
   fingers the tail's v_dsat falls and its margin rises to 56.3 mV, H2 falls to 0.34 % and THD to 0.59 %, while
   the drain capacitance grows by half. None of these comes near the 0.15 % of each output that the filter needs,
   and H3 (0.50 %) is larger than H2 in the unit alone. The tail size is therefore left as it is, and the fix lies
   in a linearised transconductor with room under its tail.

Linearised transconductor
-------------------------

The present unit is a square-law NMOS pair at I_tail/(2g) = 0.31 V whose drains are the outputs, on
replica-biased loads. Six development units replace it by an NMOS pair on z, degenerated by res_high_po between split
tails, whose outputs are differences of pair currents and mirrored pair currents, with plain current-source loads and
no replica. Each was committed in circuit/cdta.spice on a development branch, whose commits are kept in the history
without their changes, and measured with the cdta bench at ig =
50 uA. The bench lists the new devices in its margins (the tail figure is the smaller of the two tails) and prints
THD, H2 and H3 of both outputs. None of the units meets every budget of the unit, and the present unit is
unchanged.

Output arrangement
   Each side of the pair is split into a part whose drain is an output and a part whose drain is a fold node, with a
   common gate and source. x+ takes the ref side's output part and a mirrored copy of the z side's fold part, and x-
   the other two. With a fraction a of each side on the output and a mirror ratio of a/(1 - a), the tails'
   common-mode current and the load currents cancel in each output, and g is 2a times a side's current change. Each
   fold node feeds a PMOS cascode whose gate sits one replica drop below the input stage's top node, so that the fold
   nodes, the outputs and all four loads sit at the p level, and the cascode drives a cascoded NMOS mirror. The loads
   are copies of a PMOS diode fed from ig, in the ratio of the currents they carry. No diode drop sits on a pair
   drain.

Stack at ss_cold and trim code 15
   A deck of the bias block alone (run outside CI on the bias block of commit bbc7f80, its ig output into a copy of
   the unit's diode) gives ig = 35.7 uA at code 7 and 62.8 uA at code 15 at ss_cold, 1.26 times the bench's 50 uA. z
   rests at 0.70 VDD = 1.134 V and falls to 1.034 V. With the body on its source, the pair's threshold is about 0.68
   V at L = 0.5 um and ss and 0 C, and with an overdrive near 0.15 V on the falling side the z-side source sits near
   0.20 V. The tails run at the density of the ig diode, whose v_dsat of about 85 mV at 50 uA becomes about 95 mV at
   62.8 uA, which leaves about 0.1 V. The outputs and fold nodes sit at 0.85 VDD = 1.377 V, so each pair drain has
   more than 1 V across it and each load has 1.62 - 1.377 = 0.243 V for a v_dsat near 0.12 V. The fold cascode's gate
   sits near 0.43 V and its drain, the mirror input, near 0.85 V (0.95 V with the degenerated mirror of attempt 5),
   which leaves it 0.4 V. The cdta bench at ss_cold with ig = 62.8 uA gives a smallest output margin of 104.0 mV on
   attempt 3 (load_p) and 100.0 mV on attempt 4 (mirror_p), and a tail margin of 138.8 and 182.9 mV (tail_z). On
   attempt 5 the fold cascode leaves saturation there (-2.0 mV on fold_cascode_z) and the tail keeps 182.6 mV.

Attempt 1, halves mirrored 1:1
   Each side (three fingers of 3/0.5 um a half) has its own tail (10 fingers of the ig diode, 125 uA) and the sides
   are joined by res_high_po, 2 by 8 um (4 squares). The loads are 9 fingers of 9.7/0.5 um on each output and each
   fold node. With a = 1/2 each output takes only one side's current change, and g came out at 285 uS, since at this
   current the pair cannot reach 650 uS with useful degeneration.

Attempt 2, three quarters on the outputs and a 1:3 mirror
   Six fingers of each side drain on the output and two on the fold node, the mirror is 1:3 and g is 1.5 times a
   side's current change. The tails are 13 fingers (162.5 uA), the degeneration 2 by 6 um (3 squares), the output
   loads 15 fingers and the fold loads 5. The pair's body is on its source. In a dc sweep of the pair alone (drains
   on fixed levels) that took H2 from 0.12 % to 0.02 to 0.04 % at tt and ff_hot, because with the ref gate still the
   z-side source carries the whole common-mode swing into the threshold. The output mirror, 2.5/0.5 um at the z
   mirror's cascode bias, left saturation at the peak of the swing (-0.5 mV at ff_hot). Each output lagged by 0.56 to
   0.65 degree at 5 MHz, about 0.13 degree of it the input's and the rest half of the fold path's lag.

Attempt 3, widened mirrors and leads from z
   The mirror devices are 5/0.5 um, the degeneration 2 by 5.4 um, and two MIM capacitors lead the outputs, 12.48 um
   square from z to x+ and 8.53 um square from z to the fold node that the mirror turns into x-. A 14.9 um square MIM
   across the degeneration resistor was tried first. It gave x+ errors of -0.087, -0.240 and -0.388 degree at
   ss_cold, tt and ff_hot (a development copy in the cdta bench without its loop-gain and transient runs), because a
   lead that goes as R C grows at ss_cold and shrinks at ff_hot while the lag does not move. THD stayed near 0.8 %,
   and a dc sweep of the same deck gives the same figure, so the distortion is static. In a development copy with
   ideal current sources in place of the fold loads it fell from 0.80 to 0.49 % at tt, and with the output loads
   ideal as well to 0.24 %. In weak inversion the fold cascode's source follows the fold current, which swings from
   6.7 to 28 uA at full scale, by about n U_T ln(28/6.7), and the loads, 0.243 V from vdd at ss_cold and at the edge
   of saturation, turn that swing and the x swing into current, which the mirror multiplies by 3.

Attempt 4, long loads
   The loads are at L = 2 um (38.8 um a finger) and the pair at L = 1 um (6 um a finger), both for their drain
   conductance under the fold node's swing, the degeneration is 2 by 6 um, and the leads are 16.76 and 10.6 um
   square. THD fell from 0.80 to 0.32 % at tt and the ratio came within 0.0007 of 1 at every corner. A dc sweep of
   the same deck at tt, taken apart by device, puts 42.4 mV at the fundamental and 6.6 mV at the second harmonic on
   the fold node, and most of the remaining second harmonic of x+ in the mirror's input current. Without its leads
   the unit lags by 1.35, 1.31 and 1.31 degree on x+ at ss_cold, tt and ff_hot, flat over the corners, but the leads
   go as C/g and lost 24 % of their size from ss_cold to ff_hot (1.50 to 1.14 degree on x+), and the larger fold node
   slowed the path. The matching bench at tt gave 1.31 % against 0.7 %. On development copies of this commit run with
   the same bench, the mirror at four times the area (10/1 um) gave 0.92 %, the pair's parts at four times the area
   1.29 %, and the mirror at four times the area with the resistor at four times the area 0.79 %, so the mirror's
   devices set most of the spread.

Attempt 5, degenerated mirrors
   Each mirror device (4/0.5 um) stands on 10 kOhm of res_high_po (two units of 2 by 31 um in series, three strings
   on the 1:3 side), about 0.17 V, so that the resistors set the ratio. The mirror cascodes take their gate from a
   stack of one load finger (11.6 uA), a quarter-density cascode diode, a bottom diode at the mirror's density and 15
   kOhm of the same resistor. The degeneration resistor is 4 by 13 um. The leads are 20 and 13.7 um square. Without
   its leads the unit lags by 1.76, 1.83 and 1.94 degree on x+ at ss_cold, tt and ff_hot. A first version with
   2.5/0.5 um mirror devices, 10 kOhm and the resistor of attempt 4 gave 0.74 % in the matching bench.

Attempt 6, load cascodes
   In attempts 2 to 5 the fold cascode carried the fold current (17.5 uA) out of a node loaded by the fold load's
   drain, and an ac run of attempt 4 with z forced and the outputs held (development deck) put 1.2 degree of lag at 5
   MHz in that stage alone. In attempt 6 each fold load stands under a load cascode whose gate is the replica's, so
   the fold load sits at the x loads' drain voltage and the load cascode carries only the constant load current. The
   pair's fold part drains into the load cascode's drain, and a fold cascode, whose gate is 0.15 V (3.1 uA through 48
   kOhm) under the replica's, takes the fold current from there to the mirror of attempt 4. The fold loads'
   capacitance is then off the signal path. Without its leads the unit lags by 1.02, 0.99 and 1.01 degree on x+ at
   ss_cold, tt and ff_hot, against 1.35, 1.31 and 1.31 in attempt 4, and a dc sweep gives 0.22 to 0.28 % THD at the
   three corners. The fold cascode's gate was first taken from a divider tap at 0.15 VDD, which left the fold nodes
   0.5 V under the outputs at ff_hot, and the split of each side then moved with the drain voltage of the pair's
   parts, to a ratio of 1.011 and an offset of 5.9 mV there. The load cascodes keep only 7 to 20 mV of margin at the
   end of the swing where their fold node swings up against them, and 17 mV at code 15. A development copy with 0.22
   V between the two cascode gates and the mirror degenerated by 5 kOhm left 41 mV on the load cascodes and 50 mV on
   the fold cascodes at ss_cold, and a ratio of 1.0022, so the stack from the p level down to the mirror input does
   not leave room for both cascodes at ss_cold.

Figures of the attempts
   cdta bench, ig = 50 uA. Attempts 3 to 6 were run with ``signoff sim`` on their commits, and attempts 1 and 2 on
   their commits with the same deck and corner header outside signoff (attempt 1 at ss_cold only). sigma(g)/g is the
   mean of the matching bench's ten samples at tt. A blank has no run.

   =================  =========  =======  =========  ========  =======  =========  ========  ==========
   attempt, corner    1 ss_cold  2 tt     2 ss_cold  2 ff_hot  3 tt     3 ss_cold  3 ff_hot  target
   =================  =========  =======  =========  ========  =======  =========  ========  ==========
   commit             5a2a1bf    8c97af6  8c97af6    8c97af6   a826fff  a826fff    a826fff
   g_uS               285.3      626.6    598.9      641.2     653.2    626.4      664.2     near 650
   ratio_xn_xp        1.0010     1.0016   1.0025     1.0006    1.0017   1.0026     1.0005    1 +- 0.002
   vz_offset_mv       -1.29      +0.45    +1.19      -0.76     +0.58    +1.43      -1.28     +-5
   iz_balance_uA      -0.13      -0.18    -0.13      -0.27     -0.18    -0.13      -0.28     +-0.3
   phase_err_5m_deg   -0.382     -0.625   -0.622     -0.645    -0.003   +0.100     -0.094    +-0.03
   phase_xn_5m_deg    -0.352     -0.582   -0.563     -0.616    -0.004   +0.176     -0.177    +-0.03
   loop_phase_5m_deg  -0.735     -1.207   -1.185     -1.261    -0.008   +0.276     -0.271    +-0.05
   thd_x_pct          0.128      0.783    0.780      0.770     0.805    0.849      0.716     0.15
   h2_x_pct           0.045      0.712    0.707      0.712     0.700    0.747      0.616
   h3_x_pct           0.120      0.321    0.321      0.291     0.389    0.394      0.361
   thd_xn_pct         0.278      0.721    0.642      0.751     0.799    0.771      0.782     0.15
   output margin, mV  62.6       22.5     31.7       -0.5      124.6    118.2      122.1     50
   tail margin, mV    118.6      316.1    166.3      468.6     317.4    168.9      468.6     50
   idd_ua             898        936      911        966       936      911        966       1000
   sigma(g)/g, %                                               1.51                          0.7
   =================  =========  =======  =========  ========  =======  =========  ========  ==========

   =================  =======  =========  ========  =======  =========  ========  ==========
   attempt, corner    4 tt     4 ss_cold  4 ff_hot  5 tt     5 ss_cold  5 ff_hot  target
   =================  =======  =========  ========  =======  =========  ========  ==========
   commit             bb8bc4c  bb8bc4c    bb8bc4c   2c87b42  2c87b42    2c87b42
   g_uS               655.3    627.2      668.9     656.5    628.9      668.5     near 650
   ratio_xn_xp        1.0005   1.0007     1.0001    1.0006   1.0008     1.0004    1 +- 0.002
   vz_offset_mv       -0.07    +0.32      -0.81     -0.48    -0.07      -1.05     +-5
   iz_balance_uA      -0.18    -0.13      -0.28     -0.18    -0.13      -0.28     +-0.3
   phase_err_5m_deg   -0.014   +0.145     -0.167    +0.022   +0.370     -0.300    +-0.03
   phase_xn_5m_deg    -0.044   +0.214     -0.310    +0.039   +0.561     -0.480    +-0.03
   loop_phase_5m_deg  -0.058   +0.358     -0.477    +0.062   +0.931     -0.780    +-0.05
   thd_x_pct          0.318    0.314      0.333     0.382    0.313      0.321     0.15
   h2_x_pct           0.240    0.247      0.246     0.305    0.220      0.233
   h3_x_pct           0.208    0.193      0.223     0.230    0.220      0.220
   thd_xn_pct         0.406    0.408      0.408     0.591    0.514      0.526     0.15
   output margin, mV  115.0    120.5      105.7     102.5    88.7       99.1      50
   tail margin, mV    357.5    211.5      506.3     357.4    211.4      506.4     50
   idd_ua             966      943        992       973      945        1003      1000
   sigma(g)/g, %      1.31                          0.63                          0.7
   =================  =======  =========  ========  =======  =========  ========  ==========

   =================  =======  =========  ========  ==========
   attempt, corner    6 tt     6 ss_cold  6 ff_hot  target
   =================  =======  =========  ========  ==========
   commit             c18839f  c18839f    c18839f
   g_uS               658.5    630.2      672.3     near 650
   ratio_xn_xp        1.0015   1.0017     1.0013    1 +- 0.002
   vz_offset_mv       +1.93    +2.44      +0.96     +-5
   iz_balance_uA      -0.19    -0.14      -0.28     +-0.3
   phase_err_5m_deg   +0.004   +0.123     -0.119    +-0.03
   phase_xn_5m_deg    +0.002   +0.199     -0.206    +-0.03
   loop_phase_5m_deg  +0.006   +0.322     -0.325    +-0.05
   thd_x_pct          0.293    0.276      0.329     0.15
   h2_x_pct           0.219    0.210      0.250
   h3_x_pct           0.195    0.178      0.214
   thd_xn_pct         0.304    0.302      0.314     0.15
   output margin, mV  18.0     7.4        19.9      50
   tail margin, mV    358.5    212.7      507.1     50
   idd_ua             970      946        995       1000
   sigma(g)/g, %      1.31                          0.7
   =================  =======  =========  ========  ==========

   In attempts 3, 4 and 5 g follows ig less steeply than the square law. At tt, ig of 45, 50 and 55 uA gives 632.9,
   653.2 and 670.9 uS on attempt 3, 635.6, 655.3 and 672.5 uS on attempt 4 and 636.8, 656.5 and 673.8 uS on attempt
   5, an exponent of 0.29, 0.28 and 0.28 against 0.5. The trim mirror would need about 1.8 times its present span in
   ig to keep +-30 % of g.

Where the attempts stand
   Attempt 6 has the lowest distortion and the least lag, attempt 4 is the last whose margins all hold, also at code
   15, and attempt 5 is the only one that meets sigma(g)/g (0.63 %). Attempts 4 to 6 meet the ratio, the z offset,
   the z-node balance and idd at the three corners. None meets THD, the phase of each output or the loop sum, and the
   best figures reached are 0.28 to 0.33 % THD (attempt 6), +0.145 and -0.167 degree on x+ and -0.058 to +0.358
   degree on the loop sum at the corners (attempt 4). The causes are these.

   THD. The pair alone, with its body on its source, gives 0.15 to 0.19 % THD in a dc sweep at this current and g
   (drains on fixed levels), so the pair by itself is short of 0.15 %, and the fold path adds the rest. H3 falls as
   (g v / I_side)^2, and each side must give 433 uS (g / 1.5) on 162.5 uA, 2.7 per volt against 3.3 per volt in the
   present unit, which is as far as 1.0 mA goes (attempt 6 draws 995 uA at ff_hot). The fold current (17.5
   uA) swings by 62 % at full scale, and a larger fold current costs four times its increase in supply current.

   Phase. At ig = 50 uA the lag of the mirrored path is flat over the corners (attempts 4 and 6) or grows toward
   ff_hot (attempt 5), while a MIM lead goes as C/g and a lead across the degeneration as R C, and both fall toward
   ff_hot. The residual spreads by about a quarter of the lag, so +-0.03 degree on each output needs a mirrored path
   that lags by less than about 0.1 degree, or a lead made of the same devices as the lag.

   Headroom. At ss_cold the 0.243 V under the loads and the stack from the p level to the mirror input must hold the
   load cascode, the fold cascode and, for matching, the mirror's degeneration, each with 50 mV over the swing, and
   no attempt fits all three.

   Matching. The mirror sets most of sigma(g)/g. Its resistors bring it within the budget, at the cost of lag,
   headroom and current.

   Body on source puts the pair in an isolated p-well, which the drawn core does not have. The z node carries 0.61 to
   1.01 pF at tt in attempts 4 to 6 against 0.27 pF in the present unit, which the integrating capacitors
   would take up. The bias block's trim span, the drawn core and the test mode's read were not changed for any
   attempt.

Low-threshold pair
------------------

The unit of circuit/cdta.spice now has a low-threshold pair (nfet_01v8_lvt) at 1.25 times the tail current, and a
pfet gate on the tail in place of the z-to-tail MIM lead. The replica-biased loads stay. Figures in this section come
from ``signoff sim`` on the circuits of commit 0ed37b5 and on development copies of it (cdta bench at ig = 50 uA,
thd and filter benches with S2 extracted, outside CI and without mismatch samples), and from the trace script of
Sources of distortion run on the thd bench's folder at ss_cold::

    signoff sim signoff/midlad.toml cdta --corner ss_cold --samples 0 --out RUN
    signoff sim signoff/midlad.toml thd --corner ss_cold --samples 0 --out RUN
    build/venv/bin/python3 bench/thd_trace.py RUN/spec/thd/ss_cold

Why a low-threshold pair
   A dc run of one pair device (8 fingers of 1.06/0.35 um, 200 uA, source 0.3 V over vss, ss and 0 C) needs
   1.340 V on its gate as nfet_01v8 and 1.194 V as nfet_01v8_lvt, so the low-threshold pair leaves the tail 146 mV
   more at the same z level. The first development copy changed the pair and the replica pair to nfet_01v8_lvt and
   nothing else: at ss_cold the tail's margin at the low end of the swing rose from 45.6 to 139.5 mV and H2 of x+
   fell from 0.369 to 0.028 %, while H3 stayed at 0.49 %. The second spent part of that room on a larger overdrive:
   the tail has 40 fingers (500 uA at ig = 50 uA) rather than 32, the loads 20 fingers rather than 16, the pair
   0.85 um fingers rather than 1.06 um, so that g holds at an overdrive 1.25 times the former, and the replica pair
   0.76 um, a tenth of the pair's current at the former excess width. H3 of x+ fell to about half.

Balance of the two outputs
   xlead (z to tail) led x+ and lagged x-, so it is gone. A capacitance from the tail to vss lags x+ and leads x- by
   the same amount, as in the attempts of Phase of one output, and it is made as a pfet gate (5.2/4 um, source,
   drain and well on vdd), whose capacitance against xfeed grows at ff_hot and shrinks at ss_cold. Two fingers of
   6.5/4 um moved x+ by -0.19 to -0.22 degree at the three corners and overshot (x+ -0.136, x- +0.125 degree at
   ss_cold, with xfeed at 9.8 um); one of 5.2/4 um with xfeed at 10.04 um sets both outputs within 0.01 degree at
   ss_cold, where the row cdta_phase_5m judges x+.

   ==========================  ============  ============  ============  ============  =========
   cdta bench                  unit, tt      unit, ss_cold new, tt       new, ss_cold  new, ff_hot
   ==========================  ============  ============  ============  ============  =========
   g_uS                        661.5         655.7         667.1         657.4         638.9
   ratio_xn_xp                 0.9995        0.9997        1.0008        1.0010        0.9992
   vz_offset_mv                -2.94         -0.88         -3.51         -0.17         -8.55
   phase_err_5m_deg (x+)       +0.236        +0.192        +0.066        +0.004        +0.083
   phase_xn_5m_deg             -0.217        -0.152        -0.081        +0.008        -0.113
   loop_phase_5m_deg           +0.018        +0.040        -0.015        +0.012        -0.030
   thd_x_pct (x+)              0.464         0.619         0.231         0.260         0.203
   h2_x_pct                    0.201         0.369         0.049         0.064         0.085
   h3_x_pct                    0.419         0.497         0.226         0.252         0.183
   thd_xn_pct                                              0.300         0.493
   h2_xn_pct                                               0.208         0.427
   margin_tail_lo_mv           168.9         45.6          219.4         81.4          353.1
   least load margin, mV       102.6         90.0          101.6         89.7          133.4
   idd_ua                      920.3         892.6         1021.2        990.9         1050.6
   cz_pf                       0.270         0.297         0.234         0.256         0.218
   ==========================  ============  ============  ============  ============  =========

   At ss_cold and trim code 15 (ig = 62.8 uA, from Stack at ss_cold and trim code 15, in a development copy of the
   bench) the least output margin is 74.7 mV and the tail's 41.4 mV at the low end of the swing (120.5 mV at the
   high end), g is 711.6 uS and the loop sum -0.058 degree; the kept code at ss_cold is 11.

   The unit column is the unit of commit fdc2f9a, run with the same bench before it printed x-. The mean
   sigma(g)/g of the matching bench's ten samples at tt is 0.381 % (the second development copy, whose dc circuit
   is the new unit's). z carries 36 fF less at tt, so cz_unit falls from 0.49 to 0.455 pF.

Drawn core
   cdta_l1 was drawn again from the new unit by layout/cdta_l1.py: the pair and replica pair carry the lvtn layer over
   their whole strip, dummies included, the tail row has 20 fingers each side of the replica and the ig diode, the
   loads take four more fingers each in the middle of their common-centroid row around the replica load, and the
   pfet gate stands in the load row. The first extraction gave a loop sum of -0.076, -0.049 and -0.096 degree at
   tt, ss_cold and ff_hot, against -0.015, +0.012 and -0.030 on the schematic; the drawn wiring still lags x- most,
   as in the first drawing. xfeed of the drawn core is 10.7 um against the schematic unit's 10.04 um, and
   signoff/cdta_l1.toml is then at SIGNOFF PASS. CL1 was 16 units of 21.55 um (15.07 pF), its share of cl1_nom
   with the new z capacitance, and is 16 units of 21.41 um (14.875 pF) since the ladder's capacitors carry the
   scale of 0.9914 (Trim aim, attempt 2).

THD of the filter
   thd bench, S2 extracted, no mismatch samples:

   =============================  ==================  ==================
   figure                         unit of fdc2f9a     new unit
   =============================  ==================  ==================
   thd_pct, tt (code 6)           0.953               0.833
   h2_pct, h3_pct, tt             0.050, 0.896        0.223, 0.739
   thd_code_up_pct, tt (code 7)   1.46                0.956
   thd_pct, ss_cold (code 11)     1.484               1.369
   h2_pct, h3_pct, ss_cold        1.388, 0.381        1.311, 0.160
   =============================  ==================  ==================

   The unit's own H3 halved, but H3 at vout at tt fell by a sixth only: the edge at code 6 is now 5.99 MHz against
   5.90 MHz (schematic S2, 6.00 MHz), and 6 MHz lies nearer the edge, where the ladder carries it to vout with more
   gain. thd and thd_code_up are met at tt with 0.17 and 0.04 % of room. At ss_cold THD still misses, on H2.

H2 at ss_cold with the new unit
   The trace at ss_cold (code 11) gives 1.33 % of H2 at vout from the units' outputs, 0.27 % from iv_out and 0.02 %
   from the inputs (vout itself 1.30 %). Each tail now sits at a mean v_ds of 211 to 213 mV, against 171 to 174 mV
   before, its current follows its node with 124 to 127 uS (145 to 151 uS before), and a quarter of the pair's
   differential current times the tail current's fundamental over its mean gives 84 to 174 nA of H2, within 5 to 9
   degrees of the measured 62 to 126 nA. The tail's modulation of g is still the cause. In the cdta bench it shows
   on x- (0.43 % H2 at ss_cold, 0.21 % at tt), while on x+ the loads' copy of the tail's common-mode current
   cancels it (0.06 %).

   Four development copies were run on the cdta bench against it:

   ====================================================  ===============  ===============  ==================
   copy                                                  h2_xn ss_cold    h2_xn tt         loop sum ss_cold
   ====================================================  ===============  ===============  ==================
   new unit                                              0.427            0.208            +0.012
   tail, ig diode and replica tail at 20.4/1.5 um        0.445                             +0.013
   tail, ig diode and replica tail at 27.2/2 um          0.493            0.231            +0.014
   pair and replica pair at L = 0.5 um, same W/L         0.419                             -0.032
   pair and replica pair at L = 0.7 um, same W/L         0.454            0.300            -0.069
   ====================================================  ===============  ===============  ==================

   A dc run of one tail finger at 11.25 uA (ss, 0 C) shows why length does not help: g_ds is 2.86 uS at v_ds =
   0.21 V at L = 1 um and 2.23 uS at L = 2 um, but 1.81 uS at 0.3 V and 1.43 uS at 0.4 V at L = 1 um. The tail's
   conductance falls with its v_ds, not with its length, at this distance from saturation, and the stack at 1.62 V
   gives the tail about 0.21 V once the pair runs at the larger overdrive that H3 at tt needs. The first
   development copy (low-threshold pair at the former current) gives the tail the room but not H3 at code 7. The
   remaining ways are those of Linearised transconductor, or a tail whose current does not follow its node.

Common and differential parts of H2
   The cdta bench now also prints the H2 and H3 of half the sum and half the difference of the two outputs, the
   common and differential parts that each output carries, against the fundamental of x+. At ss_cold (``signoff
   sim signoff/midlad.toml cdta --corner ss_cold --samples 0`` on the circuit of commit 9e99cee, outside CI) they
   are 0.227 % (h2_cm_pct) and 0.205 % (h2_dm_pct), of about the same size, so they add on x- (0.427 %) and
   cancel on x+ (0.064 %). H3 is wholly differential (0.249 %). A copy of the bench's deck that correlated node
   voltages over the same four periods gives the levels behind them:

   ==========================================  ===============  ===============
   node                                        at 2 MHz, mV     at 4 MHz, mV
   ==========================================  ===============  ===============
   tail                                        41.2             1.317
   replica tail                                34.9             0.075
   load gate (bias_replica)                    0.96             0.093
   ==========================================  ===============  ===============

   The differential part is the tail's modulation of g: with z driven against a fixed ref the tail node follows z
   by 41 mV, which at the tail's 130 uS (operating point of the same deck) moves the tail current by 5.4 uA about
   its 468 uA, g by 0.57 % and H2 of each output by about 0.29 %, near the 0.205 % measured. The common part is
   what the replica does not copy: the tail node carries 1.32 mV at 4 MHz, the square law's own, while the
   replica's tail node carries 0.075 mV. The replica pair's drains sit at the load gate, 0.269 V over their
   sources against a v_dsat of 0.234 V, where the main pair has 1.17 V. The load gate's own 0.093 mV at 4 MHz
   through the loads' 2.99 mS, and the tail's 1.32 mV through its 130 uS, are each of the size of the 0.15 uA
   measured, so the common part was not split further.

   The replica pair's drains cannot rise at ss_cold. They are the load gate, at vdd less the load's threshold
   and overdrive (1.62 - 1.054 - 0.100 = 0.466 V, operating point of the same deck), while square-law saturation
   asks for more than z less the pair's threshold (1.134 - 0.639 = 0.495 V), whatever the pair's width, since a
   wider pair lowers its source by as much as its v_dsat. Even loads at zero overdrive would leave 71 mV. A
   replica pair that copies the tail node needs its drains at the x level and a level shift, with a loop of its
   own, to the load gate; that loop's second pole would lie on the load gates, which carry the common-mode copy
   at 5 MHz. A tail whose current does not follow its node would remove both parts. Neither was built.

The new unit against its budgets
   Met at tt, ss_cold and ff_hot: the loop sum (within 0.03 degree), the ratio (within 0.001), the z-node balance
   (0.13 to 0.28 uA), every output and tail margin over 50 mV at both ends of the swing, and x+ and x- within 0.01
   degree at ss_cold. Missed: THD of each output (0.20 to 0.49 % against 0.15 %), the z offset at ff_hot (-8.55 mV
   against 5 mV, -6.8 mV before), each output within 0.1 degree at ff_hot (x- -0.113), and the current at tt and
   ff_hot (1021 and 1051 uA against 1000 uA). The trim mirror is unchanged, since g follows ig by the square law as
   before.

Noise of the new unit and the ladder's floor
--------------------------------------------

The noise bench on the circuits of commit b646443 (``signoff sim signoff/midlad.toml noise --corner tt --samples 0``,
S2 extracted, outside CI) gives 2423 uV rms at vout from 1 kHz to 5.75 MHz, an SNR of 41.3 dB against the 60 dB of
the stretch row, 0.9 dB below the unit of fdc2f9a (2191 uV). The per-device listing of that run's noise.log, added in
power by source and by device across the seven units:

==============================  ==========  ===========  ==========================================
source                          uV rms      white, uV    note
==============================  ==========  ===========  ==========================================
whole output                    2423        1703         flicker 1724 uV, channel 1677 uV, resistors 297 uV
replica tails                   1656        1162         1357 uV before, same current, see below
replica loads                   731         659          592 uV before
main tails                      510         358          40 fingers, 465 uV before at 32
p input's sense diode           423         120
z mirror, each side             403         228
bias block's xm1                361         119
without every replica device    1598        1052
==============================  ==========  ===========  ==========================================

The replica tail has four of the ig diode's fingers against the main tail's 40, and the replica load four against
each main load's 20, so each output takes the replica's noise current five times (four times before, with 16-finger
loads), and half of the main tail's. 1357 uV times 5/4 is 1696 uV, near the 1656 uV of the run. The larger tail
current and loads that linearised the pair therefore raised the unit's noise.
The z mirror and the pair no longer lead after the replica.

The floor that the ladder's capacitors allow is worked out by bench/noise_floor.py: each of the fourteen unit
outputs is a white noise current of F times 4kT g0 into the node that it feeds, the states are ideal integrators on
the capacitors of circuit/ladder_values.spice with the bridges, and the density at z7 is integrated from 1 kHz to
5.75 MHz and carried to vout by iv_out's r_f g_o of 5.25. ``build/venv/bin/python3 bench/noise_floor.py`` prints
146.9 uV at F = 1, an SNR of 65.6 dB, with the states z2, z4 and z6 of the simulated inductors giving 65, 60 and 72
uV and the shunt states 44 to 48 uV. 60 dB allows F up to 3.6 (5.6 dB) for every output together with the rest of
the chain. The present unit's white noise alone (1703 uV) is F = 134 on that scale, 1052 uV without the replicas F
= 51, and the whole output F = 272. The earlier estimate of Reach of the class-A unit (73 uV from the last node's
kT/C) counted one state; with all seven the floor is twice that.

A unit near the floor would need each output's noise, with all that reaches it from the rest of the chain, within
3.6 times that of a resistor of 1/g0. In the present unit every device that carries a bias current into an output,
the loads, the main tail and through the loads the replica, adds the noise of that current to the output, and the
white part alone is F = 134. The row gates nothing, and no attempt on it was made with the new unit; the three
attempts of Output noise stand.

Power-down current with the new unit
------------------------------------

The power bench at ff_hot on the circuits of commit b646443 (``signoff sim signoff/midlad.toml power --corner
ff_hot --samples 0``, outside CI) gave 11.00 uA in power-down against the 10 uA of pd_current (9.41 uA in the CI
run of 3bd7cdb). Each unit drew 1.23 uA, of which 0.54 uA is its z-reference divider and 0.27 uA each load. The
loads of the former unit drew 0.16 to 0.17 uA each.

A copy of the bench's deck that printed node levels in power-down showed the cause: each ig line sat at 0.23 V.
In power-down the bias block takes ig_p to vdd, and its seven trim copies (64 um pfets each) still leak tens of
nA into the lines, which only the units' ig diodes hold. At 0.23 V the tail, ten times the diode, and the replica
tail conduct, and the loads copy the replica's current five times into each output (four times with the former
16-finger loads). ii lines floated alike, and the input current sources drew 47 nA each.

Each ig and ii line now has a clamp to vss in the bias block, an nfet of 0.42/1 um on pd. In power-down the lines
sit at 2 uV, and the chip draws 7.41 uA at ff_hot (power bench), each unit 0.71 uA, led by the divider. The test
level's precharge string (1.89 uA) is again the largest path. The clamps are off in operation: in the copy of the
deck, clamps of 0.42/0.15 um, shorter and so leakier than those kept, left the supply current before power-down
the same to six digits. The wakeup bench at
ff_hot gives 1.118 us, and the startup bench settles at ratio 1.000 there (both outside CI).

Trim aim
--------

The CI run of commit b325b2e missed edge_mismatch at tt: sample 10 kept code 3 and its edge was 5.811 MHz against
5.82 MHz, and the ten samples spread from 5.811 to 5.999 MHz (5.886 to 6.105 MHz in the CI run of 3bd7cdb). The
edge of each sample follows its read within 0.75 %: the filter gives 9.06 kHz of edge per uS of read at tt
(5.9915 MHz at the read of 661.3 uS, without samples), and sample 10 read 646.2 uS at code 3 and 670.5 uS at code 4
against the aim of 656.5 uS. Two causes add. At the aim of 1.01 g0 the edge is 5.948 MHz, since the transistor
filter's edge at a given read lies 0.86 % below the prototype's at tt (edge_pred_err_pct without samples, 0.57 %
in the CI run of 3bd7cdb); the plan sets the aim so that the typical edge is 6.00 MHz. And a sample whose read lands
near the middle of a step keeps a code up to half a step (1.6 to 2 %) below the aim.

Attempt 1, an aim of 1.019 g0
   The tester aimed at 1.019 g0 (662.4 uS), the plan's 1.01 g0 raised by the 0.86 %. The reads do not depend on
   the aim, so the codes that it keeps follow from the reads of the run above, and the CI run of commit 9173827,
   stopped once its filter bench had finished, kept them: code 6 at tt and code 11 at ss_cold as before, one code
   more in samples 1, 8, 9 and 10, and code 2 at ff_hot in place of code 1. The ten samples then gave 5.880 to
   6.086 MHz, within the row. But at ff_hot the edge came to 6.738 MHz and the prediction from the 27 C read missed
   by 3.18 % against 3 % (2.53 % at code 1), since g there falls 1.85 % from 27 C to 85 C at the held code (1.33 %
   from the read at temperature).

   The aim is back at 1.01 g0, where every locked row that the trim sets is met, and edge_mismatch is listed in
   signoff/pending. Both misses come from the low-threshold unit: its g falls more with temperature than the
   bias core's reference nfet (w = 4, l = 1 um), for which the constant-gm core holds gm within 1 % (4.7 % from
   27 C to 85 C at ss_hot_high against 3.6 % with the former unit, doc/crossings.rst), and the filter's edge at a
   given read lies 0.86 % below the prototype's at tt against 0.57 % before. A bias core that tracks the low-threshold pair, or a
   ladder whose capacitors take up the 0.86 %, would meet both.

Attempt 2, ladder capacitors scaled by 0.9914
   Every capacitor of the ladder is drawn 0.9914 times its synthesised value (``.param ladder_scale`` in
   circuit/midlad.spice, and CL1 in cdta_l1 at 16 units of 21.41 um), so that the edge at a given read rises by the
   0.86 % and the aim of 1.01 g0 gives 6.00 MHz. The reads do not see the capacitors, so every corner keeps the code
   that it kept before, and edge_prediction, which now divides the prototype's 5.940 MHz by the same scale
   (5.992 MHz), misses by about what it missed before. The filter bench at tt with ten samples (``signoff sim
   signoff/midlad.toml filter --corner tt --samples 10`` on the uncommitted change, 82a807a with the scale) gave
   6.046 MHz without samples (edge_prediction 0.82 %) and 5.868 to 6.054 MHz for the ten samples, so edge_mismatch
   is met with 48 kHz of room at sample 10 (code 3). The scale stays. The CI run of commit e44f9b0, which carries
   it, gave the same figures at tt, and at ss_cold and ff_hot the same codes as before (11 and 1), edges of 5.435
   and 6.547 MHz, and edge_prediction of 0.54 and 2.48 % (2.53 % at ff_hot before).

Run time of the filter bench's samples
--------------------------------------

The CI run of commit e44f9b0 took 5720 s on 8 cores. Its filter runs of the ten mismatch samples took 1265 to
2089 s each against 914 s for the tt run without samples, close to the bench's 40-minute limit, and 12 to 13 min of
each was the read check's dc sweep of the whole chip at reltol 1e-6 (the time between ac_stop.txt and the end of
the run's log), against 1.5 min at tt. That check sets the read against an isolated unit at the same code. In a
mismatch sample the isolated unit draws its own mismatch and not S4's, so its figure there was the mismatch of two
units (-3.5 to +7.8 % over the ten samples) and judged nothing: read_error is a row of the three corners. The
filter bench now runs the check on the corners only and prints no read_err_pct in a sample. The isolated unit stays
in every netlist, so each sample draws the same mismatch as before: ``signoff sim signoff/midlad.toml filter
--corner tt --samples 2`` gave the same edges and passband figures for samples 1 and 2 as the CI run (5.9552 and
5.9420 MHz), in 801 and 625 s with three runs at a time.

Run time of CI on the machine that runs it
------------------------------------------

CI of commit 1b59276 (the circuit of 4e4e36e) failed after 6728 s on the machine that runs CI. Its spec check took
5972 s. At ss_cold the filter run had not finished after the bench's 40 minutes, nor had the filter run of sample
8. The thd run at tt had not finished after its 60 minutes. On this machine, eight at a time, the same runs took
1776, 1275 and 2709 s (CI run of 4e4e36e). The run folders of that run show where the time went:

- Every command bench trimmed the chip again at each of its corners. The trims took 380 to 740 s of each run,
  about 13,000 s of the 29,600 s of simulation.
- Every analysis of the whole chip failed ngspice's direct iteration and its gmin and source stepping, then took
  the 40 us transient op. Alone, that is about 50 s an analysis, and a filter run has five.
- The read check's dc sweep of the whole chip at reltol 1e-6 took 557 s of the filter run at ss_cold.
- Each ngspice process spends about 30 s expanding the kit's models for the chip's 600 devices. A perf profile
  puts 42 % of that time in string compares. The benches cannot change this.

The fixes:

Operating point as nodesets
   The first run of a corner's chip solves the operating point at code 7 and 27 C and writes every node voltage as
   a .nodeset line. Later runs converge by direct iteration at any code and at the corner's temperature, in a few
   seconds, and the transient op stays behind as the fallback. The trim pins and the bias blocks are left out,
   because their levels follow the code. Held at code 7's levels, they stopped the direct iteration at code 10 at
   ss_cold, and the run fell back on gmin stepping and the transient op. The op found by direct iteration differs
   from the transient op's within the solver's tolerance. At ss_cold the read at code 10 moved by 0.08 %, and
   vout_mid moved from 18.73 to 18.81 mV, within the 0.8 mV that reltol 1e-3 allows at 0.8 V.

One trim per corner and signoff run
   The first bench that reaches a corner's chip runs the tester's search. The other benches wait on a lock and take
   the record from the run's chip_trim folder. The record is kept under a hash of the header, the cells' netlist,
   the deck's body, the files that the body includes, the controller's library and the bench code. A mismatch
   sample is a chip of its own, and so is a filter run of a sample, whose deck keeps the isolated unit. Each bench's
   folder records the run that measured its trim. The power bench splits its netlist only after the trim. At a
   corner with no mismatch, the split netlist is the same chip with 0 V sources in its supply pins.

KLU for the chip's runs
   The reads and the operating point run solve with KLU (option klu in the run's control lines). So do the thd and
   wakeup runs, the filter bench's final run and the model bench's transistor filter. Each case below ran side by
   side with the other solver:
   - A read at ss_cold took 65 s in all with KLU against 84 s with ngspice's default solver, with the same read to
     six digits.
   - The 10 us thd case at tt took 342 s against 389 s, and gave 0.95265 % against 0.95257 %.
   - The final run of sample 1's filter bench (op and the two ac sweeps) took 72 s against 88 s, with the same
     vout_mid to six digits. Its analyses took 31 s against 54 s.
   - Set for every simulation, through the configuration's [spice] options, KLU made other runs slower. The power
     bench's transient on the split netlist had not finished after 1100 s, against 324 s with the default solver.
     The stability deck took 131 s against 55 s, with phase margins 0.01 degrees apart.
   - ngspice has no noise analysis with KLU.
   The other runs keep the default solver.

The read check on a deck of its own
   At a corner the isolated unit has no mismatch, so its dc sweep runs on a deck that holds only the unit and its
   bias, at the kept code. This takes 2 s, and the chip's decks at a corner no longer carry the unit.

A sample's read at temperature
   A sample runs at 27 C, the temperature of the trim. Its read at the kept code is the search's own read of that
   code, so the filter run does not read that code again.

thd_code
   The thd bench's code-up case is a bench of its own, so that it runs beside the thd run.

``signoff sim`` of the filter bench at ss_cold, run alone, took 289 s. It gave the figures of the CI run of 4e4e36e
within the solver's tolerance (read_err_pct -0.2469 against -0.2472, edge 5.4353 MHz). Its runs solved with KLU
throughout, before KLU was narrowed to the chip's transients. With the same settings, the following benches gave
the figures of that CI run to all printed digits, or within the solver's tolerance:
- wakeup at tt;
- thd_code at tt (0.9528 %);
- the cdta deck at ss_cold, the stability deck at tt and the startup deck at ss_cold;
- noise at tt, which ran with the default solver (2418.77 uV).
thd at ss_cold gave 1.3482 % against 1.3491 %.

CI on a clean clone of commit 0a05f9d took 2708 s on this machine, against 4953 s for the CI run of 4e4e36e. The
spec check took 1933 s against 4214 s. The simulations' run times add up to 220 min against 474 min. The longest
runs were thd at tt (992 s) and at ss_cold (896 s), model at tt (685 s), power at ff_hot (652 s) and the filter run
of sample 2 (551 s). Every figure of values.csv is within the solver's tolerance of that run, and at the precision
of the README's table only vout_mid at ss_cold moved, from 18.7 to 18.8 mV.

Passband at slow devices and the top of the supply
---------------------------------------------------

At slow devices, 1.98 V and 0 C with resistors and MIM high (corner ss_cold_high_vdd of
signoff/midlad_ss_high_vdd.toml, code 9 kept from the read at 27 C) the passband to 5.0 MHz was 0.320 dB against
0.3 dB, with the edge at 5.50 MHz (CI run of commit 6c9e4af). The response drooped over the top of the band, and
two parts added at 5.0 MHz: z7 lay 0.196 dB under its 100 kHz level, and the output stage took 0.124 dB more.

Cause in the output stage
   xgb's gate carries its source's signal onto level, iv_out's reference, and src_b moves by 0.14 of z7. Against the
   12.5 kOhm divider and xzc, level moved by 1.5 to 1.6 % of z7 at 5 MHz, nearly in phase with it above 3 MHz, which
   takes that share off the pair's input. vout against z7 lost 0.100, 0.163, 0.083 and 0.124 dB at 5 MHz at tt,
   ss_cold, ff_hot and ss_cold_high_vdd, a loss that no block's budget held.

Fix
   The divider is 3.1 kOhm seen from level (20 units of 66.9 um, 124 uA at tt) with its foot switch four times as
   wide, so level moves by 0.7 to 0.8 % of z7 at 5 MHz, 60 to 65 degrees from it, and vout against z7 changes by
   -0.006, -0.079, +0.016 and -0.037 dB at 5 MHz at the four corners. What is left at ss_cold is iv_out's own loop.
   With the divider at 12.5 kOhm, an ideal 10 nF capacitor on level gave 0.199 dB at ss_cold_high_vdd, and 3.1 kOhm
   gives 0.233 dB. The figures above come from copies of the filter bench's deck at the kept codes, outside CI, on
   the circuit of commit 6c9e4af with the divider changed. In the CI run of commit 36af046 the passband is 0.233 dB
   at ss_cold_high_vdd and 0.079, 0.085 and 0.078 dB at tt, ss_cold and ff_hot, and power at tt is 14.65 mW. At the
   crossing ff_hot_low_vdd (doc/crossings.rst) z7 rises 0.341 dB at 5.0 MHz, where the units' loop phase lags, and
   the output stage's loss had offset part of it: the passband there is 0.285 dB against 0.200 dB with the divider at
   12.5 kOhm (the same copies of the deck), met with 0.015 dB to spare.

Cause in the ladder
   Read inside the chip, the sum of the x+ and x- integrator phases that a ladder loop sees at 5 MHz (the current
   through each series gate against its unit's z voltage, and the current of the p input's common-gate device
   against the currents into p) is -0.001 degree at ss_cold, +0.123 degree at tt, +0.158 degree at ff_hot and
   +0.193 degree at ss_cold_high_vdd, and a lead is a loss that droops the top of the band. The cdta bench gives
   +0.012, -0.015, -0.030 and +0.045 degree, so it follows the chip at ss_cold only. Of the 0.194 degree between
   ss_cold and ss_cold_high_vdd:

   - 0.05 degree comes from the bias block's ii lines, whose current rises 14 % from 1.62 to 1.98 V, so the input
     stages draw 190 against 166 uA. Of the 14 %, 4.8 % is the reference current: at ss_cold xiref, the
     power-down switch in the reference's path, runs just under its threshold (V_GS 0.89 V against V_T 0.90 V
     with its source at 0.73 V) and sets 9.52 uA, and the bench's reference mirror is left 0.33 V, its v_dsat. The
     rest is the channel-length modulation of xr2, xi, xii_copy and xsource.
   - The x+ output gains 0.18 degree of lead and x- loses 0.05 degree. With ideal tails as well, the x+ output still
     gains 0.083 degree and x- 0.011 degree, and without the z to x+ capacitor as well the x+ output still gains
     0.071 degree, so the phase advance comes from the x+ node's own load and not from that capacitor.
   - The cdta bench with each output into a series gate like the ladder's, instead of its 300 Ohm resistor, gives
     loop phases of +0.166, +0.209, +0.119 and +0.264 degree at tt, ss_cold, ff_hot and ss_cold_high_vdd, and with
     1 pF on its p input as well +0.124, +0.159 and +0.229 degree at tt, ss_cold and ss_cold_high_vdd. With ideal
     ig and ii currents into every unit of the chip, the chip gives +0.042 degree at ss_cold. So the chip has about
     0.12 degree of lag at ss_cold that no bench copy shows, and the passband at ss_cold relies on it.

   Three changes to the unit were measured at the kept codes of the four corners with the divider at 12.5 kOhm. The
   input loops' compensation zero, which is in circuit/cdta.spice for the loops' margin, moved the passband by under
   0.001 dB. A sense current of 40 % (xload and xsense at 40 % of their width) gave 0.167 dB at ss_cold_high_vdd but
   a cdta loop phase of -0.180 degree at tt against the row's 0.05 degree, and with xfeed and xtail_cap re-centred
   for the loop phase it gave 0.341 dB. Series gates of four fingers gave 0.293 dB. Neither of the last two is in the
   circuit.

The x+ phase of the cdta bench at 5 MHz
   It is +0.114 degree at ss_cold_high_vdd against +0.005 degree at ss_cold (CI run of commit 36af046), and the row
   holds it within 0.03 degree. The step comes from the tail's output conductance, which halves from 1.62 to 1.98 V
   (118 against 57 uS): the common-mode current that it passes is followed late by the replica-biased loads, whose
   gates the replica drives through its own 1/g_m, and the late part moves x+ one way and x- the other. xtail_cap
   sets x+ and x- within 0.01 degree at ss_cold only. The step cancels in the loop sum, which the passband follows.
   With ideal tails in the unit and its replica the step is 0.022 degree, and without the tail's drain junction it is
   0.105 degree, so the junction's capacitance is not its cause.

   Attempts, on copies of the cdta bench's deck at the four corners with the unit of commit 36af046, none of them in
   the circuit:

   - A replica of twice the size (100 uA) cuts the step from 0.110 to 0.071 degree (+0.080 at ss_cold, +0.151 at
     ss_cold_high_vdd), more than the 0.06 degree that both ends of the row allow; with xtail_cap at 10.5 um it gives
     -0.000 and +0.065 degree.
   - A replica of three times the size with xtail_cap at 13.6 um gives -0.021 and +0.027 degree, and x+ within 0.03
     degree at tt and ff_hot as well, with the loop sums within 0.004 degree of the unit's. It draws 7 x 100 uA more,
     1.26 mW at 1.8 V, which would leave the power row at 15.91 mW against its 16 mW. Four times the size cuts
     the step to 0.050 degree for 1.89 mW.
   - A tail of l = 2 um at the same v_dsat (w = 27.2 um, with the ig diode and the replica's tail alike) makes the
     step larger, 0.166 degree.
   - Loads of l = 0.35 um at the same w/l with the replica twice the size cut the step to 0.035 degree, but the loop
     sum moves by +0.022 and +0.023 degree at ss_cold and ss_cold_high_vdd and the ratio to 0.9984 at ff_hot, so
     xfeed and xtail_cap would have to be sized again and the loads' share of sigma(g) and noise found again. It was
     not carried through.

   The row is open, with +0.114 degree.
