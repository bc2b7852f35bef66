"""gobi_msr_1's pins and FLOP for its stand-in netlist; it draws nothing."""

NAME = "gobi_msr_1"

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
