# Sizing test specification for the synthetic devices
#
# The corners follow the locked SKY130 limits. The bounds are set for the
# synthetic tables of tests/test_sizing.py, not for a kit.

kind = "analog"
kit = "sky130"

[[corner]]
name = "tt"
process = "tt"
vdd = 3.3
temp = 27

[[corner]]
name = "ss_hot"
process = "ss"
vdd = 3.0
temp = 85
res = "high"
cap = "high"

[[corner]]
name = "ff_cold"
process = "ff"
vdd = 3.6
temp = -40
res = "low"
cap = "low"

[[spec]]
name = "gain_error"
figure = "gain.gain_error_pct"
max = 1.0
unit = "%"

[[spec]]
name = "input_noise"
figure = "noise.vn_100khz_nv"
max = 40.0
unit = "nV/rtHz"

[[spec]]
name = "phase_margin"
figure = "loop.pm_deg"
min = 55.0
unit = "deg"

[[spec]]
name = "supply_current"
figure = "power.idd_ma"
max = 1.5
unit = "mA"

[[spec]]
name = "thd_5mhz"
figure = "thd.thd_5mhz_pct"
max = 1.0
unit = "%"
stretch = true
