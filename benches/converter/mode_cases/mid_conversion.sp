Slow to fast mode change in the middle of a conversion
* The change comes in the eleventh bit cycle of the first conversion
.param start_fast = 0
.param switch_cycles = 10.75
.param after_cycles = 162
.include $ROOT/benches/converter/mode_change.inc
