Fast to slow mode change
* One fast sample, then the change one cycle before its DONE
.param start_fast = 1
.param switch_cycles = 21.75
.param after_cycles = 150
.include $ROOT/benches/converter/mode_change.inc
