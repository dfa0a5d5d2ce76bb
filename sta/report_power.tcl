# report_power of a small design on a GAPEL Liberty file, set from GAPEL_* environment variables

proc setting { name } {
  if { ![info exists ::env($name)] || $::env($name) eq "" } {
    error "report_power.tcl: $name is not set"
  }
  return $::env($name)
}

set digits 8
if { [info exists ::env(GAPEL_DIGITS)] && $::env(GAPEL_DIGITS) ne "" } {
  set digits $::env(GAPEL_DIGITS)
}

# design
read_liberty [setting GAPEL_LIBERTY]
read_verilog [setting GAPEL_VERILOG]
link_design [setting GAPEL_TOP]

# constraints
# Slew, load and period are in the library's units. The clock is virtual and
# only gives the activity its time base, so no clock network power is added.
create_clock -name activity_clock -period [setting GAPEL_PERIOD]
set_input_transition [setting GAPEL_SLEW] [all_inputs]
set_load [setting GAPEL_LOAD] [all_outputs]
set_power_activity -input -activity [setting GAPEL_ACTIVITY] -duty [setting GAPEL_DUTY]

# report
puts "gapel_settings slew [setting GAPEL_SLEW] load [setting GAPEL_LOAD] period [setting GAPEL_PERIOD] activity [setting GAPEL_ACTIVITY] duty [setting GAPEL_DUTY]"
report_power -digits $digits
report_power -instances [get_cells *] -digits $digits
