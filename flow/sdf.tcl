# routed netlist and its delays for the gate-level run, one Liberty corner a session
source [file join [file dirname [info script]] load.tcl]

# OpenSTA leaves the reset-to-Q arcs out of delay calculation by default, and
# the SDF would then give them zero delay.
set sta_preset_clear_arcs_enabled 1

# Icarus splits an SDF instance name at every dot, even an escaped one, so
# every instance gets a plain name after the parasitics are read.
set block [ord::get_db_block]
foreach inst [$block getInsts] {
  set name [$inst getName]
  set plain [regsub -all {[^A-Za-z0-9_]} $name _]
  if {$plain ne $name} {
    if {[$block findInst $plain] ne "NULL"} {
      error "instance name $plain is taken"
    }
    $inst rename $plain
  }
}

# fill, decap and tap cells left out, as in the flow's own final netlist
set physical {}
foreach master [lsort -unique [lmap inst [$block getInsts] {$inst getMaster}]] {
  set signal 0
  foreach mterm [$master getMTerms] {
    if {[$mterm getSigType] ni {POWER GROUND}} {
      set signal 1
    }
  }
  set type [$master getType]
  if {!$signal || [string match CORE_WELLTAP* $type] || [string match CORE_SPACER* $type]} {
    lappend physical [$master getName]
  }
}

write_verilog -remove_cells $physical $::env(GATES_VERILOG)
write_sdf -digits 4 -no_timestamp -no_version $::env(GATES_SDF)
