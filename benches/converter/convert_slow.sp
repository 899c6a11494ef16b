Slow conversion of four DC inputs
.param tclk = {1/2.4e6}
.param fast_mode = 0
* A 10 ns step limit keeps the long quiet half cycles cheap.
.param tmax = 10n
.include $ROOT/benches/converter/dc_conversion.inc
