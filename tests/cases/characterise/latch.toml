# Configuration of the characteriser's latch tests (tests/test_characterise.py,
# tests/test_latch_views.py), in the form of signoff/gobi.toml's [[cell]] tables.
# The two pairs have different levels: the clock from the clock EF buffer, one VBE below
# CML (vdd - 1.10 / vdd - 0.85), the data at CML levels (vdd - 0.20 / vdd - 0.03).
# CK_N and D_N are written high level first: the characteriser takes them low, high.
[[cell]]
name = "hand_rlatch"
legal = "(D ^ D_N) & (CK ^ CK_N)"
levels = {D = ["vdd - 0.20", "vdd - 0.03"], D_N = ["vdd - 0.03", "vdd - 0.20"], CK = ["vdd - 1.10", "vdd - 0.85"], CK_N = ["vdd - 0.85", "vdd - 1.10"], Q = ["vdd - 0.2", "vdd - 0.05"], Q_N = ["vdd - 0.2", "vdd - 0.05"]}
bias = {VB = "open", VB_EF = "0"}
fixture = "Iref VCC VB 250u\nXref VB VB VB_EF VCC VEE gobi_tail_1"
