"""gobi_mstis_1's pins and FLOP for its stand-in netlist; it draws nothing."""

NAME = "gobi_mstis_1"

PINS = {
    "Q": {"direction": "OUTPUT", "use": "SIGNAL"},
    "Q_N": {"direction": "OUTPUT", "use": "SIGNAL"},
    "D": {"direction": "INPUT", "use": "SIGNAL"},
    "D_N": {"direction": "INPUT", "use": "SIGNAL"},
    "CK": {"direction": "INPUT", "use": "CLOCK"},
    "CK_N": {"direction": "INPUT", "use": "CLOCK"},
    "VB": {"direction": "INPUT", "use": "BIAS"},
    "VB_EF": {"direction": "INPUT", "use": "BIAS"},
    "VCC": {"direction": "INOUT", "use": "POWER"},
    "VEE": {"direction": "INOUT", "use": "GROUND"},
}

FUNCTIONS = {"Q": "IQ", "Q_N": "IQN"}

FLOP = {"clocked_on": "CK", "next_state": "D", "state": ["IQ", "IQN"]}

# gobi_tislatch_lp1's own windows, since both halves are that latch; its setup at ss lies
# near 100 ps, so the first bracket reaches 224 ps. Its Q - Q_N swings about 170 mV and
# passes 150 mV about 100 ps after CK rises at tt, so the capture is judged from CK +
# 200 ps to CK + 400 ps.
TIMING = {
    "latch_from": 200e-12,
    "latch_to": 400e-12,
    "bracket": (-32e-12, 224e-12),
    "first_steps": 9,
    "neighbour": 32e-12,
    "neighbour_steps": 7,
    "window": 1.5e-9,
    "settle": 400e-12,
}
