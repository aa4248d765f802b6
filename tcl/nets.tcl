# Run as `sta -no_init -no_splash -exit nets.tcl` with the header case.tcl beside this script.
# The header sets
#   liberty    the Liberty file
#   verilog    the case's netlist
#   design     its module
#   spef       the SPEF file of the case's net
#   sdc        the case's constraints
#   stimulus   the input port that drives the driver's switching input
#   driver     {INSTANCE INPUT OUTPUT}
#   receivers  a list of {INSTANCE PIN}
#
# Between the lines `timings begin` and `timings end` it prints a line per calculator,
# receiver pin and input edge:
#   timing CALCULATOR EDGE INSTANCE:PIN INPUT DRIVER ARRIVAL SLEW
# with the arrivals at the driver's input pin, at its output pin and at the receiver pin, and
# the slew at the receiver pin, all in seconds.

source [file join [file dirname [info script]] case.tcl]

# READING

read_liberty $liberty
read_verilog $verilog
link_design $design
read_sdc $sdc

# TIMING

proc vertex_of {name} {
  return [lindex [[get_pins $name] vertices] 0]
}

proc arrival {vertex edge calculator} {
  set path [sta::vertex_worst_arrival_path_rf $vertex $edge max]
  if {$path eq "NULL"} {
    error "$calculator gives no $edge arrival at [sta::vertex_path_name $vertex]"
  }
  return $path
}

set driver_instance [lindex $driver 0]
set driver_input [vertex_of "$driver_instance/[lindex $driver 1]"]
set driver_output [vertex_of "$driver_instance/[lindex $driver 2]"]

puts "timings begin"
foreach calculator {dmp_ceff_elmore dmp_ceff_two_pole arnoldi} {
  # Read the SPEF again after each change of calculator. A calculator that comes after another
  # otherwise finds the other's reduced parasitics and gives dmp_ceff_two_pole no wire delay.
  set_delay_calculator $calculator
  read_spef $spef
  sta::find_timing -full_update

  foreach receiver $receivers {
    set instance [lindex $receiver 0]
    set pin [lindex $receiver 1]
    set vertex [vertex_of "$instance/$pin"]

    foreach edge {rise fall} {
      set path [arrival $vertex $edge $calculator]

      # Input edge from the start of the path
      set start [$path start_path]
      if {[get_full_name [$start pin]] ne $stimulus} {
        error "the $edge arrival at $instance/$pin starts at [get_full_name [$start pin]], not at $stimulus"
      }
      switch -- [$start edge] {
        "^" { set input_edge rise }
        "v" { set input_edge fall }
        default { error "unknown edge [$start edge] at $stimulus" }
      }

      set input [[arrival $driver_input $input_edge $calculator] arrival]
      set output [[arrival $driver_output $edge $calculator] arrival]
      set slew [$vertex slew $edge max]
      puts [format "timing %s %s %s:%s %.17g %.17g %.17g %.17g" \
        $calculator $input_edge $instance $pin $input $output [$path arrival] $slew]
    }
  }
}
puts "timings end"
