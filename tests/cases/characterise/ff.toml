# hand_msr, and the two flops of the library on their stand-in netlists (tests/test_ff_arcs.py),
# in the form of signoff/gobi.toml's [[cell]] tables, with the lp latches' levels.
[[cell]]
name = "hand_msr"
legal = "(D ^ D_N) & (CK ^ CK_N)"
levels = {D = ["vdd - 0.20", "vdd - 0.03"], D_N = ["vdd - 0.20", "vdd - 0.03"], CK = ["vdd - 1.10", "vdd - 0.85"], CK_N = ["vdd - 1.10", "vdd - 0.85"], Q = ["vdd - 0.2", "vdd - 0.05"], Q_N = ["vdd - 0.2", "vdd - 0.05"]}
bias = {VB = "open", VB_EF = "0"}
fixture = "Iref VCC VB 250u\nXref VB VB VB_EF VCC VEE gobi_tail_1"

[[cell]]
name = "gobi_msr_1"
legal = "(CK ^ CK_N) & (D ^ D_N)"
levels = {CK = ["vdd - 1.10", "vdd - 0.85"], CK_N = ["vdd - 1.10", "vdd - 0.85"], D = ["vdd - 0.20", "vdd - 0.03"], D_N = ["vdd - 0.20", "vdd - 0.03"], Q = ["vdd - 0.15", "vdd - 0.05"], Q_N = ["vdd - 0.15", "vdd - 0.05"]}
bias = {VB = "open", VB_EF = "0"}
fixture = "Vref REF 0 2.5\nIref REF VB 250u\nXref VB VB VB_EF REF VEE gobi_tail_1"

[[cell]]
name = "gobi_mstis_1"
legal = "(CK ^ CK_N) & (D ^ D_N)"
levels = {CK = ["vdd - 1.10", "vdd - 0.85"], CK_N = ["vdd - 1.10", "vdd - 0.85"], D = ["vdd - 0.20", "vdd - 0.03"], D_N = ["vdd - 0.20", "vdd - 0.03"], Q = ["vdd - 0.21", "vdd - 0.11"], Q_N = ["vdd - 0.21", "vdd - 0.11"]}
bias = {VB = "open", VB_EF = "0"}
fixture = "Vref REF 0 2.5\nIref REF VB 250u\nXref VB VB VB_EF REF VEE gobi_tail_1"
