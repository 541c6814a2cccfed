# Traga decoder slack per corner

# write the worst setup and hold slack of each corner
# The flow's own metrics give only the worst over all corners.
set path [file join $::env(REPORTS_DIR) 6_corner_slack.rpt]
set handle [open $path w]
foreach corner $::env(CORNERS) {
  puts $handle [format "%s setup %.4f" $corner [sta::worst_slack -corner $corner -max]]
  puts $handle [format "%s hold %.4f" $corner [sta::worst_slack -corner $corner -min]]
}
close $handle
puts "slack per corner written to $path"
