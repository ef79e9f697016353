Crossings
=========

The locked corners put slow devices with high resistors and capacitors, and fast devices with low ones. The four
crossings below are those that were run. The specification's ranges allow others as well, among them typical
devices at 85 C, where the band edge predicted from the 27 C read fails its 3 % at 1.62 V and at 1.98 V. The filter
bench was run once at each of the four, outside CI, by ``make crossings CROSSING_BENCHES=filter`` on commit
8b469d0, whose circuit is that of commit 36af046, with iv_out's reference divider at 3.1 kOhm (bench/crossings.toml,
no mismatch samples). The cdta bench was run by ``make crossings CROSSING_BENCHES="filter cdta"`` on commit
b646443, whose circuit is that of commit 0ed37b5, the unit with the low-threshold pair, before the input loops'
compensation zero. The start-up, stability and test_mux
benches were last run at the crossings by ``make crossings`` on commit 1968695, and the test_mux bench again on
commit 34957b1; they were not run again on the new unit, nor with the bias block's power-down clamps on the ig and
ii lines, which came after b646443 and are off in operation. Every figure is from the schematic, with S2 as the
extracted cdta_l1 in the filter bench.

.. list-table::
   :header-rows: 1

   * - name
     - devices
     - supply
     - temperature
     - resistors and capacitors
   * - ss_cold_low
     - ss
     - 1.62 V
     - 0 C
     - low
   * - ss_hot_high
     - ss
     - 1.62 V
     - 85 C
     - high
   * - ff_hot_low_vdd
     - ff
     - 1.62 V
     - 85 C
     - high
   * - ff_cold_low
     - ff
     - 1.98 V
     - 0 C
     - low

Filter
------

Trimmed through the test mode at 27 C, then measured at the crossing's temperature with the code held.

.. list-table::
   :header-rows: 1

   * - figure
     - ss_cold_low
     - ss_hot_high
     - ff_hot_low_vdd
     - ff_cold_low
   * - band edge (MHz)
     - 6.835
     - 5.066
     - 5.251
     - 6.724
   * - passband deviation to 5.0 MHz (dB)
     - 0.082
     - 0.818
     - 0.285
     - 0.072
   * - attenuation at 8 MHz (dB)
     - 64.1
     - 50.2
     - 49.9
     - 53.8
   * - least attenuation, 8 to 100 MHz (dB)
     - 49.9
     - 50.2
     - 49.7
     - 50.0
   * - transresistance (kOhm)
     - 3.93
     - 4.44
     - 4.05
     - 4.08
   * - edge prediction error (%)
     - 0.59
     - 6.71
     - 4.33
     - 0.22
   * - edge prediction error from the read at temperature (%)
     - 0.32
     - 1.73
     - 1.47
     - 0.04
   * - trim code
     - 4
     - 11
     - 10
     - 1
   * - g read at 27 C (uS)
     - 654.8
     - 655.2
     - 663.9
     - 646.6
   * - g read at temperature (uS)
     - 660.8
     - 624.6
     - 645.7
     - 647.7
   * - read error (%)
     - -0.37
     - -0.25
     - -0.21
     - -0.06
   * - vout less VDD/2 (mV)
     - 12.0
     - 193.1
     - 246.5
     - 54.7

At ss_hot_high the band edge is 5.066 MHz, so the passband to 5.0 MHz ends on the skirt (0.818 dB), and the
transresistance is 4.44 kOhm. g falls 4.7 % from 27 C to 85 C there (655.2 against 624.6 uS) as the res_high_po of
the constant-gm core warms, and the high MIM corner, which the DC test cannot see, lowers the edge further. The edge
prediction from the 27 C read misses by 6.71 %, 1.73 % from the read at temperature. At ff_hot_low_vdd the edge
prediction misses by 4.33 % (1.47 % from the read at temperature) with g 2.7 % lower at 85 C, and the passband is met
with 0.285 dB: z7 lies 0.341 dB over its 100 kHz level at 5.0 MHz there, where the units' loop phase lags (CDTA,
below), and before the divider was 3.1 kOhm the output stage's loss of about 0.1 dB at 5 MHz took the passband to
0.200 dB (copies of the filter bench's deck at the kept code, outside CI). The read error is met at every crossing
(-0.06 to -0.37 %), and so is the attenuation at 8 MHz (at least 49.9 dB). vout at rest misses at three crossings, as
at the locked corners (row vout_mid, pending). The band edge follows the MIM corner, so edge_typical, a row that the
specification sets at the typical corner only, does not apply here (the crossing run prints it as missed at all
four). signoff/pending lists these misses under the key crossings.

CDTA
----

One cdta at ig = 50 uA with 15 pF on z, its outputs into other cdta units through 300 Ohm (cdta bench).

.. list-table::
   :header-rows: 1

   * - figure
     - ss_cold_low
     - ss_hot_high
     - ff_hot_low_vdd
     - ff_cold_low
   * - g of x+ (uS)
     - 661.8
     - 550.4
     - 618.6
     - 760.1
   * - g of x- over g of x+
     - 1.0010
     - 1.0004
     - 0.9996
     - 1.0000
   * - x+ phase error at 5 MHz (deg)
     - -0.040
     - 0.035
     - 0.064
     - 0.051
   * - x- phase error at 5 MHz (deg)
     - 0.051
     - 0.010
     - -0.182
     - -0.071
   * - loop phase at 5 MHz (deg)
     - 0.012
     - 0.045
     - -0.118
     - -0.020
   * - r_z (MOhm)
     - 2.68
     - 1.99
     - 1.87
     - 2.51
   * - input loop phase margin (deg)
     - 56.9
     - 66.9
     - 69.6
     - 59.9
   * - z offset (mV)
     - -0.17
     - -3.10
     - -7.32
     - -4.78
   * - z-node balance (uA)
     - -0.130
     - -0.140
     - -0.228
     - -0.274
   * - tail margin at z - 0.1 V (mV)
     - 81.5
     - 57.3
     - 136.1
     - 374.9
   * - least output margin over the swing (mV)
     - 94.7
     - 125.5
     - 73.1
     - 99.4
   * - supply current (uA)
     - 991
     - 1011
     - 1014
     - 1033
   * - THD of x+ for 0.1 V on z at 2 MHz (%)
     - 0.26
     - 0.21
     - 0.21
     - 0.31
   * - THD of x- (%)
     - 0.47
     - 0.33
     - 0.37
     - 0.37
   * - H2 of x- (%)
     - 0.40
     - 0.29
     - 0.31
     - 0.23

The ratio is met at all four crossings now (within 0.1 %, against 1.0072 and 0.9973 at ss_hot_high and
ff_hot_low_vdd before), and the loop phase at three. At ff_hot_low_vdd the loop phase is -0.118 degree (-0.064
before), with x- at -0.182 degree; the loads keep 73 mV from saturation at one end of the swing there, the least
of the four. The cause of the lag was not traced at this crossing. It is listed under the key crossings with
cdta_loop_phase. The tail keeps 57.3 mV at the low end of the swing at ss_hot_high (31.9 mV before),
over the 50 mV that the plan's unit budget asks.

Bias, output stage and test level
---------------------------------

.. list-table::
   :header-rows: 1

   * - figure
     - ss_cold_low
     - ss_hot_high
     - ff_hot_low_vdd
     - ff_cold_low
   * - start-up, settled ratio
     - 1.00000
     - 1.00000
     - 1.00000
     - 1.00000
   * - core current after a forced start (uA)
     - 31.60
     - 25.49
     - 20.39
     - 28.14

.. list-table::
   :header-rows: 1

   * - figure
     - ss_cold_low
     - ss_hot_high
     - ff_hot_low_vdd
     - ff_cold_low
   * - output stage phase margin (deg)
     - 65.2
     - 72.7
     - 71.1
     - 59.9
   * - output stage unity-gain frequency (MHz)
     - 33.8
     - 23.4
     - 23.1
     - 35.3
   * - pad loop phase margin (deg)
     - 83.1
     - 72.1
     - 72.1
     - 65.0
   * - pad loop unity-gain frequency (MHz)
     - 1.60
     - 4.75
     - 4.82
     - 12.71
   * - dump loop phase margin (deg)
     - 83.6
     - 71.3
     - 70.5
     - 63.7
   * - dump loop unity-gain frequency (MHz)
     - 1.40
     - 4.40
     - 4.54
     - 12.31

.. list-table::
   :header-rows: 1

   * - figure
     - ss_cold_low
     - ss_hot_high
     - ff_hot_low_vdd
     - ff_cold_low
   * - series gate (Ohm)
     - 163
     - 126
     - 91
     - 63
   * - hold gate (Ohm)
     - 329
     - 293
     - 225
     - 167
   * - force gate (Ohm)
     - 66
     - 41
     - 31
     - 21
   * - force step over VDD
     - 0.0601
     - 0.0601
     - 0.0600
     - 0.0600
   * - read error from stray z current (%)
     - -0.078
     - -0.031
     - -0.020
     - -0.010
   * - z capacitance of the mux (fF)
     - 180
     - 185
     - 165
     - 156
   * - precharge level over VDD
     - 0.6999
     - 0.7000
     - 0.7001
     - 0.7000
   * - z leakage (nA)
     - 0.023
     - 0.354
     - 6.935
     - 0.031

The bias starts on a slow supply ramp and on pd release at every crossing. The output stage keeps at least 59.9
degrees of phase margin, and the test level's pad and dump loops at least 63.7 degrees. The force gate measures
21 to 66 Ohm, and the stray z current shortens the forced step by at most 0.078 %. The z leakage through the off
force gate is 6.9 nA at ff_hot_low_vdd, against 0.10 nA with the gate at L = 0.25 um on commit 2f2a3da.
