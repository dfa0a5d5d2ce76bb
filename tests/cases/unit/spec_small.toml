# Small spec for the unit tests. The tests point UNIT_CASES at this folder.

[kit]
models = "$UNIT_CASES/models/corners.lib"
header = "$UNIT_CASES/header_ns_pj.lib"
netlist = "$UNIT_CASES/kit_cells.spice"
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
# ngspice's truncation-error control sets the time step. Its charge tolerance must lie
# below the charge of the smallest node (1 fF at 1.8 V holds 1.8 fC), so the default of
# 1e-14 C is replaced. These values and the cap come from tests/bench/step_study.py.
reltol = 1e-4
chgtol = 1e-18
trtol = 0.5
# Gear's method, because the trapezoidal rule rang on the VPB current in the long steps of a
# quiet tail, and the settle rule read the ringing as a tail that never settles
method = "gear"
# maximum time step: step_cap_share of the larger of the input ramp and the expected output
# edge (transition_factor * drive_kohm * load), held between step_cap_least_ps and
# step_cap_greatest_ps
step_cap_share = 0.5
step_cap_least_ps = 1.0
step_cap_greatest_ps = 100.0
transition_factor = 2.0
# first settle time after each ramp: settle_factor * drive_kohm * load + settle_min_ns.
# A run is repeated with the settle time doubled, at most settle_extensions times, until
# the energy that each edge would gain in a settle time twice as long, foreseen from the
# last two quarters of its settle time, is at most settle_energy_share of the edge's energy
# or settle_energy_fj, whichever is larger, and an arc's output is within settle_share of
# VDD of its rail.
settle_factor = 12.0
settle_min_ns = 0.6
settle_share = 0.001
settle_energy_share = 0.003
settle_energy_fj = 0.05
settle_extensions = 4
capacitance_slew = 0.1
refine_rounds = 3
workers = 0
# each state is run once more at the middle of its grid with the opposite edge
# history_interval_ns before the measured one, from the end of one ramp to the start of the next
history_interval_ns = 20.0

[qa]
hidden_energy_fj = 0.5

[reference]
power_median_pct = 40.0
energy_floor_fj = 0.5
group_info_pct = 100.0

[cell.inv_1]
area = 3.7536
load = "load_unit"
drive_kohm = 6.0
inputs = ["A"]
outputs = ["Y"]
function = { Y = "!A" }
