"""hand_rlatch whose TIMING is a list, not a table."""

NAME = "hand_rlatch"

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

LATCH = {"enable": "CK", "data_in": "D", "state": ["IQ", "IQN"]}

TIMING = [("settle", 300e-12)]
