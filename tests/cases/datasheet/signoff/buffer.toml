include = "signoff/buffer.limits.toml"

[[cell]]
name = "mf_core"
layout = "build/layout/mf_core.gds"
parasitics = "rc"
schematic = "build/netlist/mf_core.spice"

[[cell]]
name = "mf_bias"
schematic = "build/netlist/mf_bias.spice"

[[bench]]
name = "loop"
deck = "benches/loop.sp"

[[bench]]
name = "noise"
deck = "benches/noise.sp"

[[bench]]
name = "psrr"
deck = "benches/psrr.sp"

[[bench]]
name = "model"
command = "python3 model/fit.py"
cell = "mf_core"

[[spec]]
name = "offset"
figure = "noise.offset_mv"
min = -0.5
max = 0.5
unit = "mV"
about = "Systematic offset"
