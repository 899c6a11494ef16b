Slow conversion of four DC inputs
.param tclk = {1/2.4e6}
.param fast_mode = 0
* A 10 ns step limit keeps the long quiet half cycles cheap.
.param tmax = 10n
* Inputs a third of an LSB off the code centres near -0.9, -0.3, +0.3 and +0.9 of full scale
* No warm-up, so the first input is also the first word after reset.
.param warmups = 0
.param code0 = {51+1/3}
.param code1 = {358-1/3}
.param code2 = {665+1/3}
.param code3 = {972-1/3}
.include $ROOT/benches/converter/dc_conversion.inc
