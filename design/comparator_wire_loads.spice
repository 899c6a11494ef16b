* Comparator wire load estimates
* Inserted into the comparator's netlist for the converter's benches. The plain netlist, which LVS
* compares with the layout, carries none. Each value is the net's total wiring capacitance in the
* extracted layout, rounded, lumped to ground.
XCwire_gate_p gate_p VSSA cparasitic C=35f
XCwire_gate_n gate_n VSSA cparasitic C=35f
XCwire_pre_p pre_p VSSA cparasitic C=66f
XCwire_pre_n pre_n VSSA cparasitic C=66f
XCwire_common common VSSA cparasitic C=80f
XCwire_latch_int_p latch_int_p VSSA cparasitic C=22f
XCwire_latch_int_n latch_int_n VSSA cparasitic C=22f
XCwire_decision_p decision_p VSSA cparasitic C=32f
XCwire_decision_n decision_n VSSA cparasitic C=32f
XCwire_latch_tail latch_tail VSSA cparasitic C=44f
XCwire_latch_b latch_b VSSA cparasitic C=41f
XCwire_direct direct VSSA cparasitic C=23f
XCwire_cross cross VSSA cparasitic C=23f
XCwire_direct_b direct_b VSSA cparasitic C=20f
XCwire_cross_b cross_b VSSA cparasitic C=20f
XCwire_equalize equalize VSSA cparasitic C=29f
XCwire_equalize_d1 equalize_d1 VSSA cparasitic C=14f
XCwire_latch_b_late latch_b_late VSSA cparasitic C=13f
