Crossings
=========

The locked corners put slow devices with high resistors and capacitors, and fast devices with low ones. The
specification's ranges also allow the four crossings below. The filter bench and the shortest bench of each block
were run once at each of them, outside CI, by ``make crossings`` on commit 6d4b0cd (bench/crossings.toml, no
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
     - 6.823
     - 5.149
     - 5.358
     - 6.922
   * - passband deviation to 5.0 MHz (dB)
     - 0.271
     - 3.380
     - 0.601
     - 0.139
   * - attenuation at 8 MHz (dB)
     - 65.7
     - 54.6
     - 51.4
     - 50.0
   * - least attenuation, 8 to 100 MHz (dB)
     - 51.1
     - 53.9
     - 50.6
     - 50.0
   * - transresistance (kOhm)
     - 4.28
     - 5.86
     - 4.21
     - 3.95
   * - edge prediction error (%)
     - 0.27
     - 4.35
     - 0.41
     - 1.39
   * - trim code
     - 5
     - 12
     - 12
     - 3
   * - g read at 27 C (uS)
     - 665.0
     - 656.8
     - 652.3
     - 663.5
   * - read error (%)
     - -2.02
     - -2.40
     - -2.45
     - -1.93
   * - vout less VDD/2 (mV)
     - -68.5
     - -183.1
     - 192.8
     - 52.8

The filter misses rows of the specification at two crossings, which stay listed in signoff/pending (key
crossings) with their figures. At ss_hot_high the passband rises 2.5 dB by 5.0 MHz, the transresistance is
5.86 kOhm and the edge prediction is 4.35 % off. There the cdta's loop phase is +0.083 degree and g of x- lies
2.5 % below g of x+ (table below), and the edge factor is near the bottom of its window (k = 0.867), where the
ladder's group delay multiplies that lead. At ff_hot_low_vdd the passband is 0.60 dB, with the same edge factor
and a loop phase of -0.051 degree. At ss_cold_low and ff_cold_low every row of the specification that the filter
bench measures is met. The rest level of vout and the read error, rows of the project's own, miss at every
crossing, as they do at the locked corners.

CDTA
----

One cdta at ig = 25 uA with 15 pF on z, its outputs into other cdta units through 300 Ohm (cdta bench).

.. list-table::
   :header-rows: 1

   * - figure
     - ss_cold_low
     - ss_hot_high
     - ff_hot_low_vdd
     - ff_cold_low
   * - g of x+ (uS)
     - 648.8
     - 551.8
     - 602.1
     - 732.6
   * - g of x- over g of x+
     - 0.9797
     - 0.9750
     - 0.9886
     - 0.9980
   * - x+ phase error at 5 MHz (deg)
     - 0.042
     - 0.118
     - 0.159
     - 0.163
   * - x- phase error at 5 MHz (deg)
     - -0.001
     - -0.034
     - -0.210
     - -0.150
   * - loop phase at 5 MHz (deg)
     - 0.040
     - 0.083
     - -0.051
     - 0.013
   * - r_z (MOhm)
     - 2.67
     - 1.90
     - 1.86
     - 2.51
   * - input loop phase margin (deg)
     - 56.9
     - 67.2
     - 69.6
     - 59.9
   * - supply current (uA)
     - 869
     - 890
     - 892
     - 918
   * - THD of x+ for 0.1 V on z at 2 MHz (%)
     - 0.53
     - 0.39
     - 0.47
     - 0.61

The loop phase misses at ss_hot_high and, by 0.001 degree, at ff_hot_low_vdd. The ratio misses at every crossing
but ff_cold_low, as it does at the locked corners. Both are listed with the project rows cdta_loop_phase and
cdta_ratio.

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
