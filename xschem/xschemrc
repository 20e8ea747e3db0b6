set chimatch_schematics [file dirname [file normalize [info script]]]
set chimatch_sizes [file join [file dirname $chimatch_schematics] design sizes.tcl]

# kit libraries
if {![info exists env(PDK_ROOT)] || ![file isfile $env(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc]} {
  puts stderr "xschemrc: sky130A xschem setup not found under \$PDK_ROOT"
  exit 1
}
source $env(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
append XSCHEM_LIBRARY_PATH :$chimatch_schematics

# block sizes
# exit on failure, because xschem only reports an error in an rc file and then
# netlists without sizes
if {![file isfile $chimatch_sizes]} {
  puts stderr "xschemrc: sizes file $chimatch_sizes not found"
  exit 1
}
if {[catch {uplevel #0 [list source $chimatch_sizes]} message]} {
  puts stderr "xschemrc: cannot load $chimatch_sizes: $message"
  exit 1
}
if {![array exists sizes]} {
  puts stderr "xschemrc: $chimatch_sizes does not set the array sizes"
  exit 1
}
