# the core's configuration, for the datasheet tests

kind = "analog"
kit = "sky130"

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

[library]
cells = ["yarnel_core"]
layout = "build/layout/yarnel_core.gds"
schematic = "build/lvs/yarnel_core.spice"
parasitics = "c"

[[bench]]
name = "core_cap"
deck = "benches/core_cap.sp"

[[spec]]
name = "node_parasitic"
figure = "core_cap.parasitic_ff"
max = 300
unit = "fF"
about = "capacitance of each side of the BP and LP nodes beyond its four MIM units, driven differentially at 2 MHz (extracted core)"

[[spec]]
name = "bp_balance"
figure = "core_cap.bp_difference_ff"
min = -10
max = 10
unit = "fF"
about = "BPP less BPN node capacitance, so that the BP node turns little common mode into differential signal (extracted core)"

[[spec]]
name = "lp_balance"
figure = "core_cap.lp_difference_ff"
min = -10
max = 10
unit = "fF"
about = "LPP less LPN node capacitance (extracted core)"
