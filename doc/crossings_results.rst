.. This file is written by benches/crossings.py (make crossings).

Run of ``make crossings`` on commit 1af19a5, 2026-12-25, schematic netlists.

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
i_ref_ua              0.7329     1.375    1.031      0.9593      0.8213       0.8367     
i_h_ua                1.555      2.895    2.137      2.051       1.703        1.743      
v_r                   0.121      0.1842   0.1277     0.1713      0.1205       0.1227     
vcm                   0.8678     0.858    0.8939     0.8163      0.8132       0.8889     
vcmi_error_mv         -2.345     -0.5308  -16.18     8.555       -8.843       -12.08     
vg5                   1.009      1.174    1.1        1.025       0.9491       1.034      
servo_error_mv        0.6154     1.728    1.621      0.3966      1.417        1.269      
i_supply_ua           21.7       39.97    29.2       28.88       23.44        24.02      
f0_step_max_pct       1.404      1.303    1.323      1.386       1.4          1.404      
f0_span               1.871      1.765    1.813      1.854       1.87         1.872      
loop_pm_min_deg       58.17      64.23    60.45      61.85       55.83        55.36      
startup_settle_us_1u  31.65      10.48    14.82      10.53       17.08        11.34      
====================  =========  =======  =========  ==========  ===========  ===========


Q DAC (``benches/qdac_block.sp``)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

====================  =========  =======  =========  ==========  ===========  ===========
figure                cold_high  hot_low  ss_rc_low  ff_rc_high  sf_cold_low  fs_cold_low
====================  =========  =======  =========  ==========  ===========  ===========
deck ran              yes        yes      yes        yes         yes          yes        
i_q_ua                1.307      2.406    1.764      1.739       1.413        1.456      
vg5q                  0.9531     1.051    1.019      0.9447      0.8898       0.9758     
iq_step_max_pct       3.031      3.018    3.029      3.028       3.034        3.03       
gq_step_max_pct       8.115      6.88     7.353      7.561       8.2          8.171      
gq_span               3.851      3.169    3.468      3.591       3.892        3.869      
loop_pm_min_deg       84.45      85.73    84.96      85.26       84.37        84.81      
startup_settle_us_1u  8.295      10.91    10.96      11.13       11.15        9.767      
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

- startup at cold_high, exit status 1: row startup, missed: 153.833 us (at most 20) at slow temp=-40.0 vdd=1.98 row startup_cm, met: 7.606 mV (at most 40) at slow temp=-40.0 vdd=1.98 row startup_vcmi, met: 2.386 mV (at most 10) at slow temp=-40.0 vdd=1.98 row startup_supply, met: 0 % (at most 3) at slow temp=-40.0 vdd=1.98
- offset at cold_high, exit status 0: offset slow temp=-40.0 vdd=1.98: cm_bp_mv=7.6062, cm_lp_mv=7.5321, vos_bp_mv=-7.0873e-08, vos_mv=-6.0207e-08
- startup at hot_low, exit status 0: row startup, met: 12.9983 us (at most 20) at fast temp=85.0 vdd=1.62 row startup_cm, met: 14.613 mV (at most 40) at fast temp=85.0 vdd=1.62 row startup_vcmi, met: 0.537 mV (at most 10) at fast temp=85.0 vdd=1.62 row startup_supply, met: 0.000439914 % (at most 3) at fast temp=85.0 vdd=1.62
- offset at hot_low, exit status 0: offset fast temp=85.0 vdd=1.62: cm_bp_mv=-14.499, cm_lp_mv=-14.612, vos_bp_mv=-6.24e-08, vos_mv=-2.6081e-05
