.. This file is written by benches/crossings.py (make crossings).

Run of ``make crossings`` on commit d87e9ac, 2026-12-24, schematic netlists.

unit (``benches/ota_block.sp``)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

==================  =========  =========  =========  ==========  ===========  ===========
figure              cold_high  hot_low    ss_rc_low  ff_rc_high  sf_cold_low  fs_cold_low
==================  =========  =========  =========  ==========  ===========  ===========
deck ran            yes        yes        yes        yes         yes          yes        
vcm                 0.89       0.7801     0.89       0.7801      0.8394       0.9025     
unit_current        4.144e-06  4.374e-06  4.139e-06  4.379e-06   4.193e-06    4.091e-06  
gm_eff              4.935e-06  5.231e-06  4.936e-06  5.231e-06   4.548e-06    4.658e-06  
avo                 120.4      109.4      119.8      109.9       117.9        121.5      
alpha               1.403      1.268      1.403      1.268       1.533        1.494      
cmfb_pm             67.7       65.1       67.48      64.96       67.73        68.22      
cm_offset           0.007726   -0.01069   0.004374   -0.007964   -0.001499    0.007846   
load_sat_margin     0.4863     0.3032     0.1851     0.6016      0.159        0.2348     
cascode_sat_margin  0.3346     0.2091     0.2816     0.2649      0.3647       0.2209     
==================  =========  =========  =========  ==========  ===========  ===========


bias (``benches/bias_block.sp``)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

====================  =========  =======  =========  ==========  ===========  ===========
figure                cold_high  hot_low  ss_rc_low  ff_rc_high  sf_cold_low  fs_cold_low
====================  =========  =======  =========  ==========  ===========  ===========
deck ran              yes        yes      yes        yes         yes          yes        
i_ref_ua              0.7336     1.374    1.035      0.9567      0.8227       0.8381     
i_h_ua                1.557      2.893    2.144      2.046       1.706        1.746      
v_r                   0.1209     0.1839   0.1277     0.171       0.1204       0.1226     
vcm                   0.8677     0.8576   0.894      0.8158      0.8132       0.8888     
vcmi_error_mv         0.4801     -14.24   -37.06     12.04       -10.93       -34.47     
vg5                   1.01       1.174    1.102      1.025       0.9497       1.035      
servo_error_mv        0.6163     1.728    1.627      0.3954      1.419        1.27       
i_supply_ua           20.21      36.89    26.84      26.84       21.74        22.05      
f0_step_max_pct       1.402      1.302    1.321      1.386       1.398        1.402      
f0_span               1.87       1.764    1.811      1.853       1.869        1.871      
loop_pm_min_deg       58.14      64.11    60.39      61.72       55.8         55.26      
startup_settle_us_1u  8.219      9.952    10.21      10.35       10.38        8.921      
====================  =========  =======  =========  ==========  ===========  ===========


Q DAC (``benches/qdac_block.sp``)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

====================  =========  =======  =========  ==========  ===========  ===========
figure                cold_high  hot_low  ss_rc_low  ff_rc_high  sf_cold_low  fs_cold_low
====================  =========  =======  =========  ==========  ===========  ===========
deck ran              yes        yes      yes        yes         yes          yes        
i_q_ua                1.309      2.405    1.77       1.734       1.415        1.458      
vg5q                  0.9535     1.051    1.02       0.9442      0.8903       0.9763     
iq_step_max_pct       3.031      3.018    3.028      3.028       3.034        3.03       
gq_step_max_pct       8.099      6.871    7.335      7.557       8.183        8.153      
gq_span               3.843      3.165    3.46       3.589       3.884        3.86       
loop_pm_min_deg       84.46      85.73    84.97      85.26       84.38        84.82      
startup_settle_us_1u  6.606      10.38    10.6       10.19       10.77        9.442      
====================  =========  =======  =========  ==========  ===========  ===========


core (``benches/core_block.sp``)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

===============  =========  =========  =========  ==========  ===========  ===========
figure           cold_high  hot_low    ss_rc_low  ff_rc_high  sf_cold_low  fs_cold_low
===============  =========  =========  =========  ==========  ===========  ===========
deck ran         yes        yes        yes        yes         yes          yes        
vcm              0.89       0.7801     0.89       0.7801      0.8394       0.9025     
core_current_80  7.526e-05  7.544e-05  7.451e-05  7.612e-05   7.432e-05    7.425e-05  
f0_80            1.277e+06  1.757e+06  1.615e+06  1.401e+06   1.354e+06    1.335e+06  
q_80             9.312      8.856      9.09       8.969       9.453        9.446      
bp_cm_offset_80  0.007636   -0.01049   0.004338   -0.007843   -0.001279    0.007898   
out_cm_80        0.2934     0.2897     0.2877     0.2948      0.2876       0.2937     
sink_margin_80   0.1466     0.1059     0.1409     0.111       0.1454       0.1472     
bp_cm_pm         71.32      64         66.23      68.9        68.95        69.48      
lp_cm_pm         74.79      68.3       70.45      72.59       72.7         73.34      
ring_ratio       7.905e-05  1.162e-06  4.725e-06  2.238e-05   5.45e-05     6.397e-05  
===============  =========  =========  =========  ==========  ===========  ===========


macro (``signoff sim``)
~~~~~~~~~~~~~~~~~~~~~~~

- startup at cold_high, exit status 0: row startup, met on the schematic: 8.09381 us (at most 20) at slow temp=-40.0 vdd=1.98 row startup_cm, met on the schematic: 7.577 mV (at most 40) at slow temp=-40.0 vdd=1.98 row startup_vcmi, met on the schematic: 0.477 mV (at most 10) at slow temp=-40.0 vdd=1.98 row startup_supply, met on the schematic: 0 % (at most 3) at slow temp=-40.0 vdd=1.98
- offset at cold_high, exit status 0: offset slow temp=-40.0 vdd=1.98: cm_bp_mv=7.577, cm_lp_mv=7.5075, vos_bp_mv=4.3992e-09, vos_mv=3.8198e-09
- startup at hot_low, exit status 1: row startup, met on the schematic: 12.3517 us (at most 20) at fast temp=85.0 vdd=1.62 row startup_cm, met on the schematic: 14.689 mV (at most 40) at fast temp=85.0 vdd=1.62 row startup_vcmi, missed on the schematic: 14.282 mV (at most 10) at fast temp=85.0 vdd=1.62 row startup_supply, met on the schematic: 0 % (at most 3) at fast temp=85.0 vdd=1.62
- offset at hot_low, exit status 0: offset fast temp=85.0 vdd=1.62: cm_bp_mv=-14.544, cm_lp_mv=-14.69, vos_bp_mv=4.6281e-09, vos_mv=-2.6016e-05
