C-DAC thresholds
* Both halves of the DAC with the real input path, bias bank and comparator load. Each slot samples the
* input at one code's ideal threshold and then applies that code, so the top plates should come back to VCM.
* What is left, over the top plates' step per LSB, is that code's threshold error. Working at the threshold
* keeps the nonlinear top-plate parasitics out, as in a conversion.

.param tslot = 60n
.param tstart = 40n
.param tedge = 60p
.param tramp = 20n
.param lsb = {vref/512}

* Slots
* Slot 0 sets the step with code 512 at -16 LSB. Slot 1 is code 0, slots 2 to 11 hold one bit each, slot 12
* is code 1023 and slots 13 to 74 are the pairs 32m-1 and 32m for m = 1 to 31. Slots 75 and 76 take the
* first trial at +0.9 and -0.9 of full scale, where X reaches its extremes.
.param slots = 77
.func slot(t) {min(max(floor((t-tstart)/tslot), 0), slots-1)}
.func code(s) {s < 0.5 ? 512 : s < 1.5 ? 0 : s < 11.5 ? pow(2, s-2) : s < 12.5 ? 1023 : s < 74.5 ? 32*floor((s-11)/2)-1+(s-13)-2*floor((s-13)/2) : 512}
.func sampled(s) {s < 0.5 ? -16*lsb : s < 74.5 ? (code(s)-512)*lsb : s < 75.5 ? 0.9*vref : -0.9*vref}

* DAC lines
* The first trial code stands on the lines while the slot samples, as the logic does. The slot's own code
* follows 8 ns after SAMPLE falls, once the drivers are on at every corner, so that every code but 512
* makes one DAC step after sampling, as a conversion does.
.func applied(t) {t-tstart-slot(t)*tslot < 38n ? 512 : code(slot(t))}
.func code_bit(t, k) {floor(applied(t)/pow(2, k)) - 2*floor(applied(t)/pow(2, k+1))}

* Supplies and references
vdda vdda 0 pwl(0 0 {tramp} {vdd})
vref_source vref_source 0 pwl(0 0 {tramp} {vref})
rref vref_source vref 50
ibias ibias 0 pwl(0 0 {tramp} {ibias})
vfast_source fast_in 0 pwl(0 0 {tramp} {vdd})
xfast fast fast_in vdda 0 sg13g2_buf_1
* VCM starts at the level that the precharge leaves at the end of reset, which the bias bench shows
* from power-up, so this bench runs out of reset.
vreset reset_in 0 pwl(0 0 {tramp} {vdd})
xreset rst_n reset_in vdda 0 sg13g2_buf_1
xbias vdda 0 vref ibias fast rst_n vbp vcm bias_bank
.ic v(vcm)={0.3*vref}

* Sampled input
bvinp vinp_source 0 v = min(time/{tramp}, 1)*({vref/2} + sampled(slot(time))/2)
bvinn vinn_source 0 v = min(time/{tramp}, 1)*({vref/2} - sampled(slot(time))/2)
rinp vinp_source vinp 1k
rinn vinn_source vinn 1k
xswitchp vdda 0 vinp busp gatep sample bootstrap_switch
xswitchn vdda 0 vinn busn gaten sample bootstrap_switch

* Sample clocks
vsample_top_source sample_top_in 0 pulse(0 {vdd} {tstart} {tedge} {tedge} 25n {tslot})
vsample_source sample_in 0 pulse(0 {vdd} {tstart} {tedge} {tedge} 30n {tslot})
xsample_top sample_top sample_top_in vdda 0 sg13g2_buf_4
xsample sample sample_in vdda 0 sg13g2_buf_4

* P-side code and the N-side complement through kit buffers
bp9 p9_in 0 v = {vdd}*code_bit(time, 9)
bn9 n9_in 0 v = {vdd}*(1-code_bit(time, 9))
xbp9 dp9 p9_in vdda 0 sg13g2_buf_1
xbn9 dn9 n9_in vdda 0 sg13g2_buf_1
bp8 p8_in 0 v = {vdd}*code_bit(time, 8)
bn8 n8_in 0 v = {vdd}*(1-code_bit(time, 8))
xbp8 dp8 p8_in vdda 0 sg13g2_buf_1
xbn8 dn8 n8_in vdda 0 sg13g2_buf_1
bp7 p7_in 0 v = {vdd}*code_bit(time, 7)
bn7 n7_in 0 v = {vdd}*(1-code_bit(time, 7))
xbp7 dp7 p7_in vdda 0 sg13g2_buf_1
xbn7 dn7 n7_in vdda 0 sg13g2_buf_1
bp6 p6_in 0 v = {vdd}*code_bit(time, 6)
bn6 n6_in 0 v = {vdd}*(1-code_bit(time, 6))
xbp6 dp6 p6_in vdda 0 sg13g2_buf_1
xbn6 dn6 n6_in vdda 0 sg13g2_buf_1
bp5 p5_in 0 v = {vdd}*code_bit(time, 5)
bn5 n5_in 0 v = {vdd}*(1-code_bit(time, 5))
xbp5 dp5 p5_in vdda 0 sg13g2_buf_1
xbn5 dn5 n5_in vdda 0 sg13g2_buf_1
bp4 p4_in 0 v = {vdd}*code_bit(time, 4)
bn4 n4_in 0 v = {vdd}*(1-code_bit(time, 4))
xbp4 dp4 p4_in vdda 0 sg13g2_buf_1
xbn4 dn4 n4_in vdda 0 sg13g2_buf_1
bp3 p3_in 0 v = {vdd}*code_bit(time, 3)
bn3 n3_in 0 v = {vdd}*(1-code_bit(time, 3))
xbp3 dp3 p3_in vdda 0 sg13g2_buf_1
xbn3 dn3 n3_in vdda 0 sg13g2_buf_1
bp2 p2_in 0 v = {vdd}*code_bit(time, 2)
bn2 n2_in 0 v = {vdd}*(1-code_bit(time, 2))
xbp2 dp2 p2_in vdda 0 sg13g2_buf_1
xbn2 dn2 n2_in vdda 0 sg13g2_buf_1
bp1 p1_in 0 v = {vdd}*code_bit(time, 1)
bn1 n1_in 0 v = {vdd}*(1-code_bit(time, 1))
xbp1 dp1 p1_in vdda 0 sg13g2_buf_1
xbn1 dn1 n1_in vdda 0 sg13g2_buf_1
bp0 p0_in 0 v = {vdd}*code_bit(time, 0)
bn0 n0_in 0 v = {vdd}*(1-code_bit(time, 0))
xbp0 dp0 p0_in vdda 0 sg13g2_buf_1
xbn0 dn0 n0_in vdda 0 sg13g2_buf_1

* DAC halves
xdacp vdda 0 vref vcm 0 busp gatep topp xp sample_top sample dp9 dp8 dp7 dp6 dp5 dp4 dp3 dp2 dp1 dp0 cdac
xdacn vdda 0 vref vcm vref busn gaten topn xn sample_top sample dn9 dn8 dn7 dn6 dn5 dn4 dn3 dn2 dn1 dn0 cdac

* Wire loads
xwire_topp topp 0 cparasitic c=30f
xwire_topn topn 0 cparasitic c=30f
xwire_busp busp 0 cparasitic c=50f
xwire_busn busn 0 cparasitic c=50f
xwire_gatep gatep 0 cparasitic c=20f
xwire_gaten gaten 0 cparasitic c=20f
xwire_xp xp 0 cparasitic c=10f
xwire_xn xn 0 cparasitic c=10f
xcouple_gatep gatep topp cparasitic c=0.5f
xcouple_gaten gaten topn cparasitic c=0.5f
xcouple_busp busp topp cparasitic c=0.5f
xcouple_busn busn topn cparasitic c=0.5f

* Comparator as the load
vchop chop_in 0 0
vlatch latch_in 0 0
xchop chop chop_in vdda 0 sg13g2_buf_1
xlatch latch latch_in vdda 0 sg13g2_buf_1
xcomparator vdda 0 topp topn chop latch vbp outp outn comparator

.save topp topn xp xn
.tran 0.5n {tstart+slots*tslot}

.control
set wr_singlescale
set wr_vecnames
option numdgt=9
run
wrdata cdac.txt v(topp) v(topn) v(xp) v(xn)
.endc
.end
