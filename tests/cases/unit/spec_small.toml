# Small spec for the unit tests. The tests point UNIT_CASES at this folder.

[kit]
models = "$UNIT_CASES/rc_model.inc"
header = "$UNIT_CASES/header_ns_pj.lib"
liberty = "$UNIT_CASES/header_ns_pj.lib"
prefix = "unit__"

[[corner]]
name = "tt_025C_1v80"
process = "tt"
vdd = 1.80
temp = 25
kit_ships = true

[grid.slew]
first = 0.01
last = 1.5
points = 4

[grid.load_unit]
first = 0.0005
last = 0.075
points = 3

[simulation]
step_share = 0.05
step_min_ps = 0.5
step_max_ps = 2.0
settle_factor = 8.0
settle_min_ns = 0.6
settle_share = 0.02
capacitance_slew = 0.1
refine_rounds = 3
workers = 0

[cell.inv_1]
area = 3.7536
load = "load_unit"
drive_kohm = 6.0
inputs = ["A"]
outputs = ["Y"]
function = { Y = "!A" }
