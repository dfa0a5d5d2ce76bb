# report_power of a small design with pins held at a level, set from GAPEL_* environment variables

proc setting { name } {
  if { ![info exists ::env($name)] || $::env($name) eq "" } {
    error "report_power_held.tcl: $name is not set"
  }
  return $::env($name)
}

# design
read_liberty [setting GAPEL_LIBERTY]
read_verilog [setting GAPEL_VERILOG]
link_design [setting GAPEL_TOP]

# constraints
create_clock -name activity_clock -period [setting GAPEL_PERIOD]
set_input_transition [setting GAPEL_SLEW] [all_inputs]
set_load [setting GAPEL_LOAD] [all_outputs]
set_power_activity -input -activity [setting GAPEL_ACTIVITY] -duty [setting GAPEL_DUTY]

# held pins
# GAPEL_HELD holds instance pin and level pairs. OpenSTA 3.1.0 gives a pin that the netlist
# ties to a constant the duty of set_power_activity -input and shares an output's internal
# power with the groups related to that pin, so each held pin gets no activity here.
set held [setting GAPEL_HELD]
if { [llength $held] % 2 != 0 } {
  error "report_power_held.tcl: GAPEL_HELD must hold pin and level pairs, got '$held'"
}
foreach { name level } $held {
  set pin [get_pins -quiet $name]
  if { [llength $pin] != 1 } {
    error "report_power_held.tcl: GAPEL_HELD names $name, which is not a pin of [setting GAPEL_TOP]"
  }
  if { $level ni {0 1} } {
    error "report_power_held.tcl: GAPEL_HELD gives $name the level '$level'"
  }
  set_power_activity -pins $pin -activity 0 -duty $level
}

# report
puts "gapel_settings slew [setting GAPEL_SLEW] load [setting GAPEL_LOAD] held {$held} period [setting GAPEL_PERIOD] activity [setting GAPEL_ACTIVITY] duty [setting GAPEL_DUTY]"
report_power -instances [get_cells *] -digits 8
