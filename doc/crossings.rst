Crossings
=========

The locked corners put slow devices with high resistors and capacitors, and fast devices with low ones. The
specification's ranges also allow the four crossings below. The filter bench and the shortest bench of each block
were run once at each of them, outside CI, by ``make crossings`` on commit 2f2a3da (bench/crossings.toml, no
mismatch samples). Every figure is from the schematic, with S2 as the extracted cdta_l1 in the filter bench.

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
     - 6.994
     - 5.249
     - 5.291
     - 6.658
   * - passband deviation to 5.0 MHz (dB)
     - 0.095
     - 0.614
     - 0.226
     - 0.148
   * - attenuation at 8 MHz (dB)
     - 45.0
     - 49.0
     - 50.4
     - 50.9
   * - least attenuation, 8 to 100 MHz (dB)
     - 45.0
     - 48.9
     - 50.0
     - 50.0
   * - transresistance (kOhm)
     - 3.84
     - 3.82
     - 4.05
     - 4.09
   * - edge prediction error (%)
     - 2.94
     - 2.03
     - 0.11
     - 0.70
   * - trim code
     - 5
     - 12
     - 11
     - 2
   * - g read at 27 C (uS)
     - 659.8
     - 654.7
     - 647.5
     - 642.7
   * - read error (%)
     - -2.88
     - -3.08
     - -2.33
     - -1.37
   * - vout less VDD/2 (mV)
     - 44.7
     - 289.7
     - 246.1
     - 58.4

The filter misses one row of the specification at one crossing, which stays listed in signoff/pending (key
crossings) with its figure: at ss_hot_high the passband deviation to 5.0 MHz is 0.614 dB. There the cdta's loop
phase is +0.068 degree and g of x- lies 0.7 % above g of x+ (table below), and the trim code is 12, so the edge
factor is near the bottom of its window, where the ladder's group delay multiplies that lead. At ff_hot_low_vdd
the passband is 0.226 dB with a loop phase of -0.064 degree. At the other crossings every row of the
specification that the filter bench measures is met. At ss_hot_high the transresistance (3.82 kOhm) and the edge
prediction (2.03 %) are met too, against 5.86 kOhm and 4.35 % on the unit of commit 6d4b0cd. The band edge follows the MIM corner, which the
DC test cannot see, so edge_typical, a row that the specification sets at the typical corner only, does not
apply here (the crossing run prints it as missed at all four). The rest level of vout and
the read error, rows of the project's own, miss at every crossing, as they do at the locked corners.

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
corners, and these two crossings are listed under the key crossings.

Bias, output stage and test mux
-------------------------------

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
     - 0.99999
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
   * - unity-gain frequency (MHz)
     - 33.8
     - 23.4
     - 23.1
     - 35.3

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
   * - force step over VDD
     - 0.0601
     - 0.0601
     - 0.0600
     - 0.0600
   * - read error from stray z current (%)
     - -0.256
     - -0.078
     - -0.054
     - -0.027
   * - precharge level over VDD
     - 0.6999
     - 0.7000
     - 0.7001
     - 0.7000
   * - z leakage (nA)
     - 0.015
     - 0.070
     - 0.101
     - 0.016

The bias starts on a slow supply ramp and on pd release at every crossing, the output stage keeps at least
59.9 degrees of phase margin, and the test mux stays within the figures of the locked corners.
