Slow to fast mode change while tracking
* The change comes in the tracking cycle of the second sample
.param start_fast = 0
.param switch_cycles = 23.75
.param after_cycles = 174
.include $ROOT/benches/converter/mode_change.inc
