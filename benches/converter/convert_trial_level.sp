Fast conversion of DC inputs beside the second trial level
.param tclk = {1/57.6e6}
.param fast_mode = 1
.param tmax = 0.2n

* No warm-up. Each input decides a small residue on its bit-8 trial right after an MSB trial 250 to 256 LSB
* the other way, which shows any memory of the comparator's last decision.
.param warmups = 0
.param code0 = {256+1/3}
.param code1 = {262-1/3}
.param code2 = {761+1/3}
.param code3 = {765-1/3}
.include $ROOT/benches/converter/dc_conversion.inc
