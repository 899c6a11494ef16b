Fast conversion of four DC inputs
.param tclk = {1/57.6e6}
.param fast_mode = 1
.param tmax = 0.2n
.include $ROOT/benches/converter/dc_conversion.inc
