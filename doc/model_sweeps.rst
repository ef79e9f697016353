Long sweeps on the ladder model
===============================

This file is written by bench/model_sweeps.py, the last step of ``make model-sweeps``, from the parameters that the model bench extracted at each corner in the run folder build/model_sweeps of commit 1968695. Every figure below is from the model, none from the transistors, except the transistor edges in the model bench's own lines.

Agreement at the corners
------------------------

The model bench's own lines from that run, with the transistor filter's edge beside the model's:

.. code-block:: text

   model tt: edge_err_pct=0.20843, model_edge_mhz=5.9105, edge_mhz=5.8983, trim_code=6, g_p_us=653.53, g_n_us=653.3, g_loaded_us=648.27, share_pct=99.601, g_o_p_us=53.278, g_o_n_us=53.235, r_path_ohm=75.278, rz_mohm=2.9402, tau_p_ps=-179.12, tau_n_ps=124.86, g_ac_p_ratio=0.99725, g_ac_n_ratio=0.99579, k2_p_per_v=0.05037, k3_p_per_v2=-1.8955, vz0_v=1.2577, cz_pf=0.50736, c_out_pf=0.18165, c_z1_pf=13.421, c_z2_pf=15.534, c_z3_pf=30.481, c_z4_pf=26.05, c_z5_pf=28.329, c_z6_pf=11.058, c_z7_pf=9.6487, c_b1_pf=11.017, c_b2_pf=2.5832 and 4 more
   model ss_cold: edge_err_pct=0.2017, model_edge_mhz=5.3662, edge_mhz=5.3554, trim_code=11, g_p_us=664.52, g_n_us=664.2, g_loaded_us=657.37, share_pct=99.333, g_o_p_us=60.861, g_o_n_us=60.842, r_path_ohm=110.33, rz_mohm=2.8174, tau_p_ps=-153.5, tau_n_ps=98.951, g_ac_p_ratio=0.9978, g_ac_n_ratio=0.9954, k2_p_per_v=0.085898, k3_p_per_v2=-2.045, vz0_v=1.1331, cz_pf=0.54708, c_out_pf=0.18959, c_z1_pf=14.973, c_z2_pf=17.449, c_z3_pf=34.001, c_z4_pf=29.068, c_z5_pf=31.595, c_z6_pf=12.335, c_z7_pf=10.748, c_b1_pf=12.315, c_b2_pf=2.8955 and 4 more
   model ff_hot: edge_err_pct=0.36759, model_edge_mhz=6.7221, edge_mhz=6.6975, trim_code=2, g_p_us=659.71, g_n_us=659.09, g_loaded_us=655.18, share_pct=99.639, g_o_p_us=59.238, g_o_n_us=59.095, r_path_ohm=61.159, rz_mohm=2.5808, tau_p_ps=-149.1, tau_n_ps=141.63, g_ac_p_ratio=0.99672, g_ac_n_ratio=0.99513, k2_p_per_v=0.050181, k3_p_per_v2=-1.338, vz0_v=1.3792, cz_pf=0.47073, c_out_pf=0.17543, c_z1_pf=11.943, c_z2_pf=13.728, c_z3_pf=27.124, c_z4_pf=23.172, c_z5_pf=25.215, c_z6_pf=9.8427, c_z7_pf=8.6044, c_b1_pf=9.78, c_b2_pf=2.2869 and 4 more
   row model_agreement, met on the schematic: 0.367591 % (at most 2) at ff_hot; 3 values from 0.2017 to 0.36759
   Not a sign-off. Schematic of cdta, bias, iv_out, test_mux, test_level; runs in build/model_sweeps/spec

Response over the trim codes
----------------------------

g of every output is scaled from its value at the kept code along the nominal trim line (0.70 + 0.04 code), the capacitors and the other parameters stay at the corner's. Passband is the largest deviation from the 100 kHz gain up to 5.0 MHz, on a 0.25 MHz grid.

=======  ====  ====  ========  ===========  ==============  =======
corner   code        edge MHz  passband dB  atten 8 MHz dB  rt kOhm
=======  ====  ====  ========  ===========  ==============  =======
tt       0           4.405     39.995       54.2            5.476  
tt       1           4.656     21.262       51.9            5.181  
tt       2           4.907     6.940        50.8            4.916  
tt       3           5.159     0.479        50.6            4.677  
tt       4           5.409     0.396        51.7            4.460  
tt       5           5.660     0.313        55.1            4.262  
tt       6     kept  5.911     0.256        65.8            4.081  
tt       7           6.161     0.270        57.3            3.915  
tt       8           6.411     0.283        51.0            3.762  
tt       9           6.661     0.295        51.2            3.620  
tt       10          6.912     0.304        49.3            3.488  
tt       11          7.162     0.300        33.2            3.366  
tt       12          7.411     0.286        22.5            3.252  
tt       13          7.661     0.267        13.2            3.146  
tt       14          7.911     0.247        5.1             3.046  
tt       15          8.160     0.229        1.1             2.953  
ss_cold  0           3.298     61.273       57.8            6.267  
ss_cold  1           3.486     61.834       62.1            5.930  
ss_cold  2           3.675     62.324       71.9            5.627  
ss_cold  3           3.863     57.722       69.2            5.353  
ss_cold  4           4.051     61.132       60.8            5.105  
ss_cold  5           4.239     57.537       56.6            4.878  
ss_cold  6           4.427     37.873       54.0            4.671  
ss_cold  7           4.615     23.912       52.2            4.481  
ss_cold  8           4.803     12.632       51.1            4.306  
ss_cold  9           4.991     3.315        50.6            4.144  
ss_cold  10          5.178     0.443        50.6            3.993  
ss_cold  11    kept  5.366     0.438        51.3            3.854  
ss_cold  12          5.554     0.405        53.1            3.723  
ss_cold  13          5.742     0.320        56.8            3.601  
ss_cold  14          5.928     0.277        66.5            3.487  
ss_cold  15          6.116     0.292        60.8            3.380  
ff_hot   0           6.034     0.229        64.4            4.726  
ff_hot   1           6.378     0.243        51.1            4.471  
ff_hot   2     kept  6.722     0.258        52.2            4.242  
ff_hot   3           7.066     0.267        38.9            4.036  
ff_hot   4           7.409     0.253        22.9            3.848  
ff_hot   5           7.753     0.229        10.2            3.678  
ff_hot   6           8.096     0.203        1.5             3.522  
ff_hot   7           8.439     0.182        0.5             3.378  
ff_hot   8           8.781     0.167        0.5             3.246  
ff_hot   9           9.124     0.159        0.4             3.123  
ff_hot   10          9.466     0.155        0.4             3.010  
ff_hot   11          9.808     0.159        0.4             2.905  
ff_hot   12          10.150    0.164        0.4             2.806  
ff_hot   13          10.492    0.170        0.5             2.714  
ff_hot   14          10.833    0.175        0.5             2.628  
ff_hot   15          11.174    0.182        0.5             2.548  
=======  ====  ====  ========  ===========  ==============  =======

Edge over the MIM spread
------------------------

Every ladder capacitor is scaled at the corner's kept code, with g unchanged, as the DC test cannot see the MIM spread.

=======  =======  ========
corner   C scale  edge MHz
=======  =======  ========
tt       0.885    6.675   
tt       1.000    5.911   
tt       1.115    5.303   
ss_cold  0.885    6.060   
ss_cold  1.000    5.366   
ss_cold  1.115    4.815   
ff_hot   0.885    7.592   
ff_hot   1.000    6.722   
ff_hot   1.115    6.031   
=======  =======  ========

THD against amplitude and frequency
-----------------------------------

THD of vout to the ninth harmonic, from the polynomial of each output's current against z that the model bench fitted over z +- 0.1 V. Amplitude is the peak input current. Near the edge at full scale the z nodes swing up to about 0.33 V, where the polynomial is extrapolated, and the input stages' own distortion is not in the model.

=======  ====  =====  =====  =====  =====  ======
corner   MHz   10 uA  25 uA  50 uA  75 uA  100 uA
=======  ====  =====  =====  =====  =====  ======
tt       0.50  0.024  0.065  0.156  0.288  0.471 
tt       1.00  0.034  0.093  0.236  0.458  0.775 
tt       2.00  0.071  0.190  0.451  0.782  1.135 
tt       3.00  0.163  0.292  0.510  0.684  0.815 
tt       4.00  0.034  0.087  0.183  0.297  0.438 
tt       5.00  0.035  0.097  0.255  0.539  1.083 
tt       5.75  0.082  0.249  0.763  1.201  1.265 
ss_cold  0.50  0.056  0.143  0.304  0.497  0.738 
ss_cold  1.00  0.074  0.190  0.420  0.724  1.130 
ss_cold  2.00  0.152  0.383  0.780  1.209  1.683 
ss_cold  3.00  0.120  0.218  0.409  0.612  0.830 
ss_cold  4.00  0.054  0.137  0.286  0.464  0.698 
ss_cold  5.00  0.090  0.251  0.705  2.035  2.996 
ss_cold  5.75  0.242  0.285  0.381  0.465  0.523 
ff_hot   0.50  0.021  0.055  0.123  0.215  0.337 
ff_hot   1.00  0.028  0.075  0.174  0.315  0.508 
ff_hot   2.00  0.057  0.155  0.392  0.755  1.269 
ff_hot   3.00  0.205  0.361  0.652  0.966  1.304 
ff_hot   4.00  0.039  0.097  0.198  0.306  0.425 
ff_hot   5.00  0.031  0.080  0.167  0.272  0.405 
ff_hot   5.75  0.270  0.258  0.272  0.392  0.697 
=======  ====  =====  =====  =====  =====  ======

Failed runs
-----------

None.

