kind = "models"
kit = "sky130"

[[corner]]
name = "tt"
process = "tt"
vdd = 3.3
temp = 27

[[corner]]
name = "ss_hot"
process = "ss"
vdd = 3.15
temp = 85

[[cell]]
name = "mf_core"
layout = "build/layout/mf_core.gds"
parasitics = "c"
schematic = "build/netlist/mf_core.spice"

[[bench]]
name = "chop_quiet"
deck = "benches/chop_sequence.sp"

[[spec]]
name = "chop_ripple"
figure = "chop_quiet.ripple_mv"
max = 0.5
unit = "mV"
about = "Ripple at OUT, peak to peak over a whole period"

[[spec]]
name = "chop_start"
figure = "chop_quiet.start_us"
max = 30
unit = "us"
about = "Time from CHOPEN to ripple in budget"
