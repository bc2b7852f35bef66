"""Recipe attributes of hand_ef (tests/cases/characterise/hand_ef.spice): the pins and
functions of gobi_ef_1, for the characteriser's tests. It draws nothing."""

NAME = "hand_ef"

PINS = {
    "Y": {"direction": "OUTPUT", "use": "SIGNAL"},
    "Y_N": {"direction": "OUTPUT", "use": "SIGNAL"},
    "A": {"direction": "INPUT", "use": "SIGNAL"},
    "A_N": {"direction": "INPUT", "use": "SIGNAL"},
    "VB": {"direction": "INPUT", "use": "BIAS"},
    "VB_EF": {"direction": "INPUT", "use": "BIAS"},
    "VCC": {"direction": "INOUT", "use": "POWER"},
    "VEE": {"direction": "INOUT", "use": "GROUND"},
}

FUNCTIONS = {"Y": "A", "Y_N": "!A"}
