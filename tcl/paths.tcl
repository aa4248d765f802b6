# Run as `sta -no_init -no_splash -exit paths.tcl` with the header case.tcl beside this script.
# The header sets liberty, verilog, design, spef and sdc. Each report stands between the lines
# `begin NAME` and `end NAME`, which src/paths/opensta.rs reads.

source [file join [file dirname [info script]] case.tcl]

# READING

read_liberty $liberty
read_verilog $verilog
link_design $design
read_sdc $sdc

# PATHS

foreach calculator {dmp_ceff_elmore dmp_ceff_two_pole arnoldi} {
  # Read the SPEF again after each change of calculator, as nets.tcl does, so that no
  # calculator finds another's reduced parasitics.
  set_delay_calculator $calculator
  read_spef $spef

  foreach edge {rise fall} {
    puts "begin path $calculator $edge"
    report_checks -unconstrained -${edge}_from [get_ports in] -to [get_ports out] \
      -path_delay max -fields {slew cap input_pins} -digits 6
    puts "end path $calculator $edge"
  }
}

# UNITS

puts "begin units"
report_units
puts "end units"

# CHECKS

set_delay_calculator dmp_ceff_elmore
read_spef $spef
puts "begin checks"
report_check_types -max_slew -max_capacitance -violators
puts "end checks"
