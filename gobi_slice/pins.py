"""Pin tables of the recipes (PINS: the schematic's port order, each port's LEF
direction and use), so that what every row cell or every cell of one kind shares is
written once.

    PINS = pins.signals(outputs=["OUT", "OUT_N"], inputs=["IN", "IN_N"])

gives the outputs, then the inputs, then ROW_PINS, which every gobi_slice row cell
carries in this order: the two bias tracks and the two rails (docs/floorplan.md).
"""

ROW_PINS = {
    "VB": {"direction": "INPUT", "use": "BIAS"},
    "VB_EF": {"direction": "INPUT", "use": "BIAS"},
    "VCC": {"direction": "INOUT", "use": "POWER"},
    "VEE": {"direction": "INOUT", "use": "GROUND"},
}


def signals(outputs=(), inputs=(), clocks=()):
    """A recipe's PINS: the signal outputs, the signal inputs, the clock inputs, then
    ROW_PINS. Each entry is a fresh dict, so a recipe may change its own."""
    table = {}
    for names, direction, use in ((outputs, "OUTPUT", "SIGNAL"), (inputs, "INPUT", "SIGNAL"),
                                  (clocks, "INPUT", "CLOCK")):
        for n in names:
            table[n] = {"direction": direction, "use": use}
    table.update({n: dict(p) for n, p in ROW_PINS.items()})
    return table


def latch():
    """PINS, FUNCTIONS and LATCH of a CML latch (gobi_rlatch_1, gobi_tislatch_1), fresh
    for each recipe: transparent while CK is high, Q follows D, Q_N = !Q."""
    return (signals(outputs=["Q", "Q_N"], inputs=["D", "D_N"], clocks=["CK", "CK_N"]),
            {"Q": "IQ", "Q_N": "IQN"},
            {"enable": "CK", "data_in": "D", "state": ["IQ", "IQN"]})
