# GAPEL input specification: corners, grids, cells and simulation settings

[kit]
models = "$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice"
header = "$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib"
netlist = "$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
liberty = "$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__{corner}.lib"
prefix = "sky130_fd_sc_hd__"

[[corner]]
name = "tt_025C_1v80"
process = "tt"
vdd = 1.80
temp = 25
kit_ships = true

[[corner]]
name = "ss_100C_1v60"
process = "ss"
vdd = 1.60
temp = 100
kit_ships = true

[[corner]]
name = "tt_025C_1v20"
process = "tt"
vdd = 1.20
temp = 25
kit_ships = false
reason = "below 1.28 V, the lowest supply of any shipped sky130_fd_sc_hd corner, so it is checked against ngspice only"

# Published grids are geometric from first to last. The slew index is in ns,
# the load index in pF, as in the kit's header.
[grid.slew]
first = 0.01
last = 1.5
points = 10

[grid.load_unit]
first = 0.0005
last = 0.075
points = 9

[grid.load_x2]
first = 0.0005
last = 0.15
points = 9

[grid.load_x8]
first = 0.0005
last = 0.6
points = 9

# The CI sample (make test) uses these point counts between the same ends, to cut the
# six-cell CI time. make run keeps the published grids.
[ci_grid]
slew_points = 9
load_points = 8

# fa_1 and sdfxtp_1 take most of the CI time, so they get smaller grids of their own. 7 by 6
# was the cheapest grid of fa_1 in tests/bench/ci_grid.py that needed no refinement round;
# sdfxtp_1 takes the same until its own decks can be measured.
[ci_grid.fa_1]
slew_points = 7
load_points = 6

[ci_grid.sdfxtp_1]
slew_points = 7
load_points = 6

[simulation]
# ngspice's truncation-error control sets the time step. Its charge tolerance must lie
# below the charge of the smallest node (1 fF at 1.8 V holds 1.8 fC), so the default of
# 1e-14 C is replaced. These values and the cap come from tests/bench/step_study.py.
reltol = 1e-4
chgtol = 1e-17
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
# VDD of its rail. settle_share lies between 1e-5 and 0.05, so a settled output is always
# inside the 0.1 of VDD within which the arc deck measures delay and slew.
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

# QA: a hidden event above this energy must lie under an internal_power group of its pin
[qa]
hidden_energy_fj = 0.5

# power against the kit's Liberty of the same corner: the median of
# |ours - kit| / max(|kit|, energy_floor_fj) over all matched entries
[reference]
power_median_pct = 40.0
energy_floor_fj = 0.5
# a matched group whose own median is above this is listed as information, without failing
group_info_pct = 100.0

[cell.inv_8]
area = 11.2608
load = "load_x8"
drive_kohm = 0.6
inputs = ["A"]
outputs = ["Y"]
function = { Y = "!A" }

[cell.a21oi_1]
area = 5.0048
load = "load_unit"
drive_kohm = 6.0
inputs = ["A1", "A2", "B1"]
outputs = ["Y"]
function = { Y = "!((A1&A2) | B1)" }

[cell.mux2i_1]
area = 10.0096
load = "load_unit"
drive_kohm = 6.0
inputs = ["A0", "A1", "S"]
outputs = ["Y"]
function = { Y = "!((A0&!S) | (A1&S))" }

[cell.fa_1]
area = 20.0192
load = "load_x2"
drive_kohm = 5.0
inputs = ["A", "B", "CIN"]
outputs = ["COUT", "SUM"]
function = { COUT = "(A&B) | (A&CIN) | (B&CIN)", SUM = "A ^ B ^ CIN" }
# Every input edge moves SUM, and some move COUT as well. Such an edge books its whole energy
# on SUM, with COUT at the smallest load, and COUT's groups carry only the change of the
# energy as COUT's own load grows from there (Characterisation method, section Second output).
first_output = "SUM"

[cell.ebufn_2]
area = 11.2608
load = "load_x2"
drive_kohm = 3.0
inputs = ["A", "TE_B"]
outputs = ["Z"]
function = { Z = "A" }
three_state = { Z = "TE_B" }

[cell.sdfxtp_1]
area = 26.2752
load = "load_unit"
drive_kohm = 6.0
inputs = ["CLK", "D", "SCD", "SCE"]
outputs = ["Q"]
function = { Q = "IQ" }
clock = "CLK"
ff = { state = "IQ", state_inverted = "IQ_N", clocked_on = "CLK", next_state = "(D&!SCE) | (SCD&SCE)" }
