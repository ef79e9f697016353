Long sweeps on the ladder model
===============================

This file is written by bench/model_sweeps.py, the last step of ``make model-sweeps``, from the parameters that the model bench extracted at each corner in the run folder build/model_sweeps of commit 13c6e4f. Every figure below is from the model, none from the transistors, except the transistor edges in the model bench's own lines.

Agreement at the corners
------------------------

The model bench's own lines from that run, with the transistor filter's edge beside the model's:

.. code-block:: text

   model tt: edge_err_pct=0.24556, model_edge_mhz=6.1317, edge_mhz=6.1167, trim_code=7, g_p_us=677.48, g_n_us=677.17, g_loaded_us=672.04, share_pct=99.562, g_o_p_us=58.441, g_o_n_us=58.383, r_path_ohm=75.242, rz_mohm=2.9403, tau_p_ps=-166.78, tau_n_ps=126.41, g_ac_p_ratio=0.99718, g_ac_n_ratio=0.9958, k2_p_per_v=0.051491, k3_p_per_v2=-1.6879, vz0_v=1.2571, cz_pf=0.44429, c_out_pf=0.18169, c_z1_pf=13.408, c_z2_pf=15.471, c_z3_pf=30.468, c_z4_pf=26.037, c_z5_pf=28.317, c_z6_pf=11.045, c_z7_pf=9.6357, c_b1_pf=11.017, c_b2_pf=2.5832 and 4 more
   model ss_cold: edge_err_pct=0.20077, model_edge_mhz=5.5293, edge_mhz=5.5183, trim_code=12, g_p_us=684.65, g_n_us=683.96, g_loaded_us=676.58, share_pct=99.275, g_o_p_us=66.203, g_o_n_us=66.174, r_path_ohm=110.29, rz_mohm=2.8261, tau_p_ps=-133.92, tau_n_ps=92.781, g_ac_p_ratio=0.99783, g_ac_n_ratio=0.99539, k2_p_per_v=0.094961, k3_p_per_v2=-1.9171, vz0_v=1.1327, cz_pf=0.48163, c_out_pf=0.18963, c_z1_pf=14.963, c_z2_pf=17.384, c_z3_pf=34.003, c_z4_pf=29.058, c_z5_pf=31.602, c_z6_pf=12.325, c_z7_pf=10.739, c_b1_pf=12.315, c_b2_pf=2.8955 and 4 more
   model ff_hot: edge_err_pct=0.42165, model_edge_mhz=6.7301, edge_mhz=6.7019, trim_code=2, g_p_us=659.71, g_n_us=659.09, g_loaded_us=655.18, share_pct=99.639, g_o_p_us=59.238, g_o_n_us=59.095, r_path_ohm=61.159, rz_mohm=2.5854, tau_p_ps=-149.07, tau_n_ps=141.66, g_ac_p_ratio=0.99672, g_ac_n_ratio=0.99513, k2_p_per_v=0.050181, k3_p_per_v2=-1.338, vz0_v=1.3792, cz_pf=0.41005, c_out_pf=0.17543, c_z1_pf=11.927, c_z2_pf=13.667, c_z3_pf=27.096, c_z4_pf=23.156, c_z5_pf=25.183, c_z6_pf=9.8265, c_z7_pf=8.5881, c_b1_pf=9.78, c_b2_pf=2.2869 and 4 more
   row model_agreement, met on the schematic: 0.421653 % (at most 2) at ff_hot; 3 values from 0.20077 to 0.42165
   Not a sign-off. Schematic of cdta, bias, iv_out, test_mux, test_level; runs in build/model_sweeps/spec

Response over the trim codes
----------------------------

g of every output is scaled from its value at the kept code along the nominal trim line (0.70 + 0.04 code), the capacitors and the other parameters stay at the corner's. Passband is the largest deviation from the 100 kHz gain up to 5.0 MHz, on a 0.25 MHz grid.

=======  ====  ====  ========  ===========  ==============  =======
corner   code        edge MHz  passband dB  atten 8 MHz dB  rt kOhm
=======  ====  ====  ========  ===========  ==============  =======
tt       0           4.384     42.473       54.5            5.512  
tt       1           4.633     22.717       52.1            5.215  
tt       2           4.883     8.186        50.9            4.948  
tt       3           5.133     0.565        50.6            4.707  
tt       4           5.383     0.357        51.6            4.489  
tt       5           5.632     0.298        54.7            4.289  
tt       6           5.882     0.250        64.2            4.107  
tt       7     kept  6.132     0.262        58.5            3.940  
tt       8           6.381     0.273        51.3            3.786  
tt       9           6.630     0.283        50.5            3.643  
tt       10          6.879     0.296        53.0            3.511  
tt       11          7.128     0.294        35.1            3.388  
tt       12          7.377     0.281        23.9            3.273  
tt       13          7.625     0.263        14.5            3.166  
tt       14          7.874     0.244        6.1             3.066  
tt       15          8.123     0.225        1.3             2.972  
ss_cold  0           3.284     60.261       57.6            6.311  
ss_cold  1           3.471     60.763       61.6            5.971  
ss_cold  2           3.659     61.208       70.4            5.666  
ss_cold  3           3.845     62.505       70.9            5.391  
ss_cold  4           4.033     58.553       61.4            5.141  
ss_cold  5           4.220     55.104       57.0            4.913  
ss_cold  6           4.407     39.852       54.3            4.704  
ss_cold  7           4.595     25.267       52.5            4.513  
ss_cold  8           4.781     13.884       51.3            4.336  
ss_cold  9           4.969     4.164        50.7            4.173  
ss_cold  10          5.156     0.458        50.6            4.022  
ss_cold  11          5.342     0.381        51.3            3.881  
ss_cold  12    kept  5.529     0.375        52.9            3.749  
ss_cold  13          5.716     0.299        56.3            3.627  
ss_cold  14          5.903     0.266        65.2            3.512  
ss_cold  15          6.089     0.279        62.3            3.404  
ff_hot   0           6.041     0.233        63.3            4.726  
ff_hot   1           6.386     0.247        50.8            4.471  
ff_hot   2     kept  6.730     0.262        52.2            4.242  
ff_hot   3           7.074     0.270        38.4            4.036  
ff_hot   4           7.418     0.254        22.5            3.848  
ff_hot   5           7.762     0.229        9.9             3.678  
ff_hot   6           8.105     0.203        1.4             3.522  
ff_hot   7           8.449     0.182        0.5             3.378  
ff_hot   8           8.791     0.167        0.5             3.246  
ff_hot   9           9.135     0.158        0.4             3.124  
ff_hot   10          9.478     0.155        0.4             3.010  
ff_hot   11          9.820     0.159        0.4             2.905  
ff_hot   12          10.162    0.165        0.4             2.806  
ff_hot   13          10.504    0.170        0.5             2.714  
ff_hot   14          10.846    0.176        0.5             2.628  
ff_hot   15          11.186    0.182        0.5             2.548  
=======  ====  ====  ========  ===========  ==============  =======

Edge over the MIM spread
------------------------

Every ladder capacitor is scaled at the corner's kept code, with g unchanged, as the DC test cannot see the MIM spread.

=======  =======  ========
corner   C scale  edge MHz
=======  =======  ========
tt       0.885    6.924   
tt       1.000    6.132   
tt       1.115    5.501   
ss_cold  0.885    6.245   
ss_cold  1.000    5.529   
ss_cold  1.115    4.961   
ff_hot   0.885    7.601   
ff_hot   1.000    6.730   
ff_hot   1.115    6.038   
=======  =======  ========

THD against amplitude and frequency
-----------------------------------

THD of vout to the ninth harmonic, from the polynomial of each output's current against z that the model bench fitted over z +- 0.1 V. Amplitude is the peak input current. Near the edge at full scale the z nodes swing up to about 0.33 V, where the polynomial is extrapolated, and the input stages' own distortion is not in the model.

=======  ====  =====  =====  =====  =====  ======
corner   MHz   10 uA  25 uA  50 uA  75 uA  100 uA
=======  ====  =====  =====  =====  =====  ======
tt       0.50  0.024  0.063  0.144  0.255  0.406 
tt       1.00  0.033  0.087  0.209  0.390  0.641 
tt       2.00  0.067  0.190  0.506  0.985  1.589 
tt       3.00  0.218  0.423  0.785  1.133  1.419 
tt       4.00  0.035  0.089  0.183  0.288  0.411 
tt       5.00  0.032  0.085  0.199  0.375  0.661 
tt       5.75  0.200  0.274  0.580  1.367  2.345 
ss_cold  0.50  0.062  0.157  0.327  0.522  0.754 
ss_cold  1.00  0.079  0.203  0.435  0.723  1.090 
ss_cold  2.00  0.157  0.395  0.804  1.239  1.712 
ss_cold  3.00  0.138  0.258  0.483  0.712  0.944 
ss_cold  4.00  0.059  0.149  0.307  0.481  0.686 
ss_cold  5.00  0.078  0.209  0.518  1.109  3.479 
ss_cold  5.75  0.312  0.398  0.548  0.660  0.723 
ff_hot   0.50  0.021  0.055  0.123  0.215  0.336 
ff_hot   1.00  0.028  0.075  0.174  0.315  0.507 
ff_hot   2.00  0.057  0.155  0.391  0.753  1.266 
ff_hot   3.00  0.205  0.360  0.651  0.963  1.300 
ff_hot   4.00  0.039  0.097  0.198  0.306  0.425 
ff_hot   5.00  0.031  0.080  0.167  0.272  0.404 
ff_hot   5.75  0.270  0.258  0.273  0.392  0.692 
=======  ====  =====  =====  =====  =====  ======

Failed runs
-----------

None.

