# openroad takes no script arguments, so the inputs come from the environment:
# EGRIS_TECH_LEF, EGRIS_CELL_LEF, EGRIS_LIBERTY (a list, read in order), EGRIS_NETLIST, EGRIS_TOP,
# EGRIS_UPF, EGRIS_RESULT (the netlist written after insertion)

read_lef $env(EGRIS_TECH_LEF)
read_lef $env(EGRIS_CELL_LEF)
foreach liberty $env(EGRIS_LIBERTY) {
  read_liberty $liberty
}
read_verilog $env(EGRIS_NETLIST)
link_design $env(EGRIS_TOP)

read_upf -file $env(EGRIS_UPF)

# domain areas lie on whole sites and rows, and far enough apart that no row cut around them is
# shorter than the 10 sites below which initialize_floorplan warns (IFP-0027)
set_domain_area PD_CLAMP0 -area {20.24 21.76 59.80 59.84}
set_domain_area PD_CLAMP1 -area {100.28 21.76 139.84 59.84}
set_domain_area PD_LOW -area {20.24 100.64 59.80 138.72}

set block [ord::get_db_block]
set before [dict create]
foreach inst [$block getInsts] {
  dict set before [$inst getName] 1
}

# inserts the isolation cells and level shifters
initialize_floorplan -die_area {0 0 200 200} -core_area {10.12 10.88 189.98 187.68} -site unithd

# report
foreach domain [$block getPowerDomains] {
  puts "EGRIS domain [$domain getName] [format %.3f [$domain getVoltage]]"
}

set inserted 0
foreach inst [$block getInsts] {
  set name [$inst getName]
  if {[dict exists $before $name]} {
    continue
  }
  incr inserted
  set group [$inst getGroup]
  set domain [expr {$group eq "NULL" ? "-" : [$group getName]}]
  set lib_cell [get_lib_cells -quiet -of_objects [get_cells $name]]
  set library [expr {$lib_cell eq "" ? "-" : [get_name [$lib_cell liberty_library]]}]
  puts "EGRIS inserted $name [[$inst getMaster] getName] $library $domain"

  foreach iterm [$inst getITerms] {
    if {[$iterm getIoType] ne "INPUT" || [[$iterm getMTerm] getSigType] ne "SIGNAL"} {
      continue
    }
    set drivers {}
    set net [$iterm getNet]
    if {$net ne "NULL"} {
      foreach other [$net getITerms] {
        if {[$other getIoType] eq "OUTPUT"} {
          lappend drivers "[[$other getInst] getName]/[[$other getMTerm] getName]"
        }
      }
      foreach port [$net getBTerms] {
        if {[$port getIoType] eq "INPUT"} {
          lappend drivers [$port getName]
        }
      }
    }
    if {$drivers eq ""} {
      set drivers "-"
    }
    puts "EGRIS input $name [[$iterm getMTerm] getName] [join $drivers ,]"
  }
}

write_verilog $env(EGRIS_RESULT)
puts "EGRIS end $inserted"
