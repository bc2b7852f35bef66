# Configuration of the characteriser's EF test (tests/test_characterise.py): VB_EF is
# "open" and comes from the fixture's reference, 220 uA into a diode-connected hand_sink
# (OUT and VB_EF joined), as the EF's sinks are biased in the library.
[[cell]]
name = "hand_ef"
legal = "A ^ A_N"
levels = {A = ["vdd - 0.20", "vdd - 0.03"], A_N = ["vdd - 0.20", "vdd - 0.03"]}
bias = {VB = "open", VB_EF = "open"}
fixture = "Iref VCC VB 250u\nXref VB VB VB_EF VCC VEE gobi_tail_1\nIref_ef VCC VB_EF 220u\nXref_ef VB_EF VB VB_EF VCC VEE hand_sink"
