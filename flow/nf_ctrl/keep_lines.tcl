# Every output keeps the buffer that synthesis sized to its line. The copies of the mode lines
# are one function, so the placer's buffer removal would otherwise join them into one net,
# which no kit cell can drive.
set kept 0
foreach port [all_outputs] {
  set net [get_nets -quiet [get_full_name $port]]
  if {$net eq ""} {
    utl::error FLW 1 "no net on the output [get_full_name $port]"
  }
  set_dont_touch $net
  incr kept
}
puts "kept the lines of $kept outputs"
