# Clock port straight to the flip-flops
# The tree is taken out again because every buffer in it adds more to
# clk-to-output than its sharper edge saves (one buf_16 still missed by
# 0.055 ns at slow). The port drives three clock pins, well inside the
# fanout limit of 8.
set block [ord::get_db_block]
set clock_net [[$block findBTerm clk] getNet]

# Tree cells and flip-flops behind them
set tree_cells {}
set sinks {}
set nets [list $clock_net]
while { [llength $nets] } {
  set net [lindex $nets 0]
  set nets [lrange $nets 1 end]
  foreach iterm [$net getITerms] {
    if { ![$iterm isInputSignal] } {
      continue
    }
    set inst [$iterm getInst]
    if { [[$inst getMaster] isSequential] } {
      lappend sinks $iterm
    } elseif { [lsearch -exact $tree_cells $inst] < 0 } {
      lappend tree_cells $inst
      foreach out [$inst getITerms] {
        if { [$out isOutputSignal] && [$out getNet] ne "NULL" } {
          lappend nets [$out getNet]
        }
      }
    }
  }
}
if { [llength $sinks] != 3 } {
  utl::error FLW 1 "clock_direct: [llength $sinks] flip-flops on the clock, 3 expected"
}

foreach iterm $sinks {
  $iterm disconnect
  $iterm connect $clock_net
}
foreach inst $tree_cells {
  set outs {}
  foreach out [$inst getITerms] {
    if { [$out isOutputSignal] && [$out getNet] ne "NULL" } {
      lappend outs [$out getNet]
    }
  }
  puts "clock_direct: removing [$inst getName] ([[$inst getMaster] getName])"
  odb::dbInst_destroy $inst
  foreach net $outs {
    odb::dbNet_destroy $net
  }
}

# Hold and setup repair on the plain clock net
estimate_parasitics -placement
repair_timing_helper
detailed_placement
check_placement -verbose
