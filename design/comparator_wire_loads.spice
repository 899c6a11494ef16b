* Comparator wire load estimates
* Inserted into the comparator's netlist for the converter's benches. The plain netlist, which LVS
* compares with the layout, carries none.
XCwire_gate_p gate_p VSSA cparasitic C=5f
XCwire_gate_n gate_n VSSA cparasitic C=5f
XCwire_pre_p pre_p VSSA cparasitic C=3f
XCwire_pre_n pre_n VSSA cparasitic C=3f
XCwire_decision_p decision_p VSSA cparasitic C=3f
XCwire_decision_n decision_n VSSA cparasitic C=3f
