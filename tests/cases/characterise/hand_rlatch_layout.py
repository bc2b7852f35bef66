"""Recipe attributes of hand_rlatch (tests/cases/characterise/hand_rlatch.spice): the
pins, functions and latch of the library's latches (gobi_rlatch_1, gobi_tislatch_1), for
the characteriser's and the view writers' tests. It draws nothing."""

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
