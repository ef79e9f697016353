Crossings
=========

The locked corners put slow devices with high resistors and capacitors, and fast devices with low ones. The
specification's ranges also allow the four crossings below. The filter bench and the shortest bench of each block
were run once at each of them, outside CI, by ``make crossings`` on commit 1968695, whose circuit is that of the CI
run of 3bd7cdb (bench/crossings.toml, no mismatch samples). The test_mux bench was run again on commit 34957b1,
after its deck stopped including test_level a second time. Every figure is from the schematic, with S2 as the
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
     - 6.728
     - 5.134
     - 5.291
     - 6.654
   * - passband deviation to 5.0 MHz (dB)
     - 0.095
     - 0.649
     - 0.222
     - 0.146
   * - attenuation at 8 MHz (dB)
     - 53.4
     - 49.0
     - 50.4
     - 51.1
   * - least attenuation, 8 to 100 MHz (dB)
     - 50.2
     - 49.0
     - 50.0
     - 50.1
   * - transresistance (kOhm)
     - 3.98
     - 3.94
     - 4.05
     - 4.09
   * - edge prediction error (%)
     - 0.12
     - 4.34
     - 2.04
     - 0.62
   * - edge prediction error from the read at temperature (%)
     - 0.21
     - 0.54
     - 1.43
     - 0.26
   * - trim code
     - 4
     - 11
     - 11
     - 2
   * - g read at 27 C (uS)
     - 654.7
     - 654.8
     - 659.9
     - 650.8
   * - g read at temperature (uS)
     - 655.4
     - 631.0
     - 656.0
     - 645.1
   * - read error (%)
     - -0.32
     - -0.23
     - -0.25
     - -0.12
   * - vout less VDD/2 (mV)
     - 27.7
     - 241.3
     - 246.2
     - 58.4

The filter misses two rows of the specification at ss_hot_high, which stay listed in signoff/pending (key
crossings) with their figures. The passband deviation to 5.0 MHz is 0.649 dB there. The cdta's loop phase is
+0.068 degree and g of x- lies 0.7 % above g of x+ (table below), and the edge factor sits near the bottom of its
window, where the ladder's group delay multiplies that lead. The edge prediction from the 27 C read misses by
4.34 %, because g falls 3.6 % from 27 C to 85 C at the high resistor corner (654.8 against 631.0 uS), as the
res_high_po of the constant-gm core warms. The prediction from the read at temperature is 0.54 % off. On commit
2f2a3da the read lay 3.08 % low, the trim kept g higher, and the same prediction was met at 2.03 %. At
ff_hot_low_vdd the passband is 0.222 dB with a loop phase of -0.064 degree. The read error is met at every
crossing now (-0.12 to -0.32 %). vout at rest misses at three crossings, as at the locked corners. The band edge
follows the MIM corner, which the DC test cannot see, so edge_typical, a row that the specification sets at the
typical corner only, does not apply here (the crossing run prints it as missed at all four).

CDTA
----

One cdta at ig = 50 uA with 15 pF on z, its outputs into other cdta units through 300 Ohm (cdta bench). The unit
is the one of the locked corners, so these figures are those of commit 2f2a3da to the digits printed there.

.. list-table::
   :header-rows: 1

   * - figure
     - ss_cold_low
     - ss_hot_high
     - ff_hot_low_vdd
     - ff_cold_low
   * - g of x+ (uS)
     - 659.4
     - 555.7
     - 612.2
     - 742.6
   * - g of x- over g of x+
     - 0.9997
     - 1.0072
     - 0.9973
     - 0.9992
   * - x+ phase error at 5 MHz (deg)
     - 0.131
     - 0.252
     - 0.251
     - 0.195
   * - x- phase error at 5 MHz (deg)
     - -0.099
     - -0.184
     - -0.315
     - -0.181
   * - loop phase at 5 MHz (deg)
     - 0.031
     - 0.068
     - -0.064
     - 0.013
   * - r_z (MOhm)
     - 2.69
     - 1.99
     - 1.87
     - 2.51
   * - input loop phase margin (deg)
     - 56.9
     - 66.9
     - 69.6
     - 59.9
   * - z offset (mV)
     - -0.88
     - -3.32
     - -5.89
     - -3.85
   * - z-node balance (uA)
     - -0.130
     - -0.140
     - -0.229
     - -0.274
   * - tail margin at z - 0.1 V (mV)
     - 45.7
     - 31.9
     - 85.4
     - 304.2
   * - supply current (uA)
     - 893
     - 912
     - 911
     - 929
   * - THD of x+ for 0.1 V on z at 2 MHz (%)
     - 0.64
     - 0.63
     - 0.46
     - 0.58

The loop phase misses at ss_hot_high (+0.068 degree) and ff_hot_low_vdd (-0.064 degree), and the ratio at the
same two crossings (1.0072 and 0.9973). Both are project rows (cdta_loop_phase and cdta_ratio), met at the locked
corners, and these two crossings are listed under the key crossings. The tail keeps 31.9 mV at the low end of the
2 MHz swing at ss_hot_high, under the 50 mV that the linearised transconductor must keep.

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
