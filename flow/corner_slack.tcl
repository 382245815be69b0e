# WORST SLACK AT EACH CORNER
set out [open $::env(REPORTS_DIR)/6_corner_slack.rpt w]
foreach corner $::env(CORNERS) {
  puts $out [format "%s setup %.4f ns" $corner [sta::worst_slack -corner $corner -max]]
  puts $out [format "%s hold %.4f ns" $corner [sta::worst_slack -corner $corner -min]]
}
close $out
