"""Capacitor corrections of the GOC ladder for a nominal OTA gain A0."""


def split_capacitor(c, a0):
    """Phase-1 half of a split loop capacitor, equation (5) of the reference."""
    return c * (1 + 2 / a0) / (1 + 1 / a0)


def termination_feedback(c, others, a0):
    """Feedback capacitor of a termination (C2p, C18p), equation (6)."""
    return c / (1 + 1 / a0) - others / a0 / (1 + 1 / a0) ** 2


def termination_damping(c_damping, others, a0):
    """Damping capacitor of a termination (C21p, C22p), equation (6).

    The printed C21p carries a leading factor C_2 and C22p a factor C_22. Neither
    reproduces the printed 1.251 and 0.9994, so both are taken as 1.
    """
    return (c_damping * (1 + 2 / a0) - others / a0**2) / (1 + 1 / a0) ** 2


def integrating(c, others, a0):
    """Integrating capacitor of an inner GOC integrator (C4p, C10p, C12p, C20p), equation (7)."""
    return (c - others / a0) / (1 + 1 / a0)
