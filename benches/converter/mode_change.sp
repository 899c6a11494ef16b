Slow to fast mode change
* One slow sample, then the change one cycle before its DONE, which is the worst point
.param start_fast = 0
.param switch_cycles = 21.75
.param after_cycles = 150
.include $ROOT/benches/converter/mode_change.inc
