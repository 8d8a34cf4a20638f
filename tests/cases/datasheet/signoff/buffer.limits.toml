kind = "models"
kit = "sky130"

[[corner]]
name = "tt"
process = "tt"
vdd = 3.3
temp = 27

[[corner]]
name = "ss_cold"
process = "ss"
vdd = 3.15
temp = -40
res = "high"
cap = "high"

[[corner]]
name = "ff_hot"
process = "ff"
vdd = 3.45
temp = 85
res = "low"
cap = "low"

[[spec]]
name = "margin"
figure = "loop.pm_deg"
min = 50
unit = "deg"
about = "Phase margin"
at = { cload = ["5p", "50p"] }

[[spec]]
name = "noise"
figure = "noise.density_nv"
max = 40
unit = "nV/rtHz"
about = "Noise density at 100 kHz"

[[spec]]
name = "agreement"
figure = "model.settle_error_pct"
max = 15
unit = "%"
about = "Model against the transistors"

[[spec]]
name = "rejection"
figure = "psrr.psrr_db"
min = 40
unit = "dB"
about = "Supply rejection"
stretch = true
