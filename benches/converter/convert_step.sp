Fast conversion of DC inputs that step across nearly the whole range
.param tclk = {1/57.6e6}
.param fast_mode = 1
.param tmax = 0.2n
* Inputs a third of an LSB off the code centres near +0.9 and -0.9 of full scale, alternating
* Each later input lies about 0.9 of full scale on the other side of mid-scale, so each of its
* samples follows the largest step that the DC rows allow.
.param warmups = 0
.param code0 = {972-1/3}
.param code1 = {51+1/3}
.param code2 = {965+1/3}
.param code3 = {58-1/3}
.include $ROOT/benches/converter/dc_conversion.inc
