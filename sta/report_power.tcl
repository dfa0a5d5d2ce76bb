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

# loads of single outputs
# GAPEL_LOADS holds port and load pairs that override GAPEL_LOAD. A pair that names
# no output of the design stops the run, because the output it was meant for would
# keep the shared load.
set loads ""
if { [info exists ::env(GAPEL_LOADS)] && $::env(GAPEL_LOADS) ne "" } {
  set loads $::env(GAPEL_LOADS)
  if { [llength $loads] % 2 != 0 } {
    error "report_power.tcl: GAPEL_LOADS must hold port and load pairs, got '$loads'"
  }
  foreach { name load } $loads {
    set port [get_ports -quiet $name]
    if { [llength $port] != 1 || [get_property $port direction] ne "output" } {
      error "report_power.tcl: GAPEL_LOADS names $name, which is not an output of [setting GAPEL_TOP]"
    }
    if { ![string is double -strict $load] || $load < 0 } {
      error "report_power.tcl: GAPEL_LOADS gives $name the load '$load'"
    }
    set_load $load $port
  }
}

# report
puts "gapel_settings slew [setting GAPEL_SLEW] load [setting GAPEL_LOAD] loads {$loads} period [setting GAPEL_PERIOD] activity [setting GAPEL_ACTIVITY] duty [setting GAPEL_DUTY]"
report_power -digits $digits
report_power -instances [get_cells *] -digits $digits
