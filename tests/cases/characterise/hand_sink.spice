* hand_sink: a hand-made EF sink for tests/test_characterise.py, in the flat form of
* build/extracted/*.spice: npn13G2 with its base on VB_EF and an rppd emitter resistor
* (w = 1 um, l = 10 um, as cells/gobi_sink_1/gobi_sink_1.spice). No wiring capacitance.
.subckt hand_sink OUT VB VB_EF VCC VEE
X0 e1 VEE VEE rppd l=10u w=1u b=0
XQ1 OUT VB_EF e1 VEE npn13g2 nx=1
.ends hand_sink
