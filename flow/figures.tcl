# sourced by the stock final report once it has read the extracted parasitics
set figures [open $::env(REPORTS_DIR)/6_figures.rpt w]

proc figures_section { channel title } {
  puts $channel "\n=========================================================================="
  puts $channel $title
  puts $channel "--------------------------------------------------------------------------"
}

figures_section $figures "units"
puts $figures "time [sta::unit_scale_suffix time]"

foreach check { max min } {
  figures_section $figures "worst slack $check by corner"
  foreach corner $::env(CORNERS) {
    puts $figures "$corner [format %.3f [sta::worst_slack -$check -scene $corner]]"
  }
}

figures_section $figures "cell area"
puts $figures "[format %.3f [expr { [rsz::design_area] * 1e12 }]] um^2"

close $figures
