# a few rows of the macro's configuration, for the datasheet tests

kind = "models"
kit = "sky130"

[library]
cells = ["yarnel_core", "yarnel_bias", "yarnel_qdac", "yarnel_buf"]
schematic = "build/xschem/{cell}.spice"

[[cell]]
name = "yarnel_core"
schematic = "build/lvs/yarnel_core.spice"
layout = "build/layout/yarnel_core.gds"
parasitics = "c"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27

[[corner]]
name = "slow"
process = "ss"
vdd = 1.62
temp = -40
res = "high"
cap = "high"

[[corner]]
name = "fast"
process = "ff"
vdd = 1.98
temp = 85
res = "low"
cap = "low"

[[spec]]
name = "function_tt"
figure = "burst.selectivity_db"
min = 18
unit = "dB"
corners = ["tt"]
reason = "the macro is centred at typical before trim, and every corner is judged after trim by the row function"
about = "whole macro at the reset codes, fed from the transducer model: a 2.00 MHz burst passes at least 18 dB above bursts at 1.00 and 4.00 MHz"

[[spec]]
name = "f0_trimmed"
figure = "trim.f0_mhz"
min = 1.96
max = 2.04
unit = "MHz"
at = {temp = 27, vdd = 1.8}
about = "f0 after the production trim at 27 C and 1.8 V, each process corner (extracted core)"

[[spec]]
name = "q_trimmed"
figure = "trim.q"
min = 7.2
max = 8.8
at = {temp = 27, vdd = 1.8}
about = "Q after the production trim at 27 C and 1.8 V, each process corner (extracted core)"

[[spec]]
name = "f0_drift_stretch"
figure = "drift.f0_drift_pct"
max = 5
unit = "%"
stretch = true
at = {temp = [-40, 27, 85], vdd = [1.62, 1.98]}
about = "stretch: the same drift within 5%"

[[spec]]
name = "offset"
figure = "offset.vos_mv"
min = -30
max = 30
unit = "mV"
samples = 30
statistic = "3sigma"
corners = ["tt", "slow", "fast"]
reason = "typical and the worst corner are asked for, and the worst is not known before the run, so every corner is sampled"
about = "differential output DC offset at the reset codes, before any trim: |mean| + 3 sigma over a fixed-seed mismatch run (extracted core)"

[[spec]]
name = "hd3"
figure = "hd3.hd3_dbc"
max = -35
unit = "dBc"
about = "third harmonic at f0 with a 200 mV peak-to-peak differential output, codes from the production trim (transistors)"

[[spec]]
name = "model_f0"
figure = "model.f0_err_pct"
max = 2
unit = "%"
about = "|f0 of the Verilog-A model / f0 of the extracted transistors - 1|, worst over the trim codes compared"

[[spec]]
name = "startup"
figure = "startup.settle_us"
max = 20
unit = "us"
about = "time from a fast and from a slow supply ramp until the bias currents and the output common mode settle within 1% (the later of the two)"
