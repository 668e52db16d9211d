"""Clock plan shared by the stimulus writer and the measurements."""

F_LO = 403.0e6
F_S = F_LO / 2
T_LO = 1.0 / F_LO
T_CLK = 1.0 / F_S

# two-tone plan: tones at the carrier plus and minus fs/32
TWO_TONE_WORDS = 32
TWO_TONE_PERIOD = TWO_TONE_WORDS * T_CLK

# bench clock plan: LO_IN starts low and rises first at LO_DELAY; CLK is
# placed so that the cells' D changes in the middle of an LO-high half period
# at tt, with one fixed phase for every corner
EDGE = 60e-12
LO_DELAY = 1.0e-9
CLK_PHASE = 0.88e-9
CLK_DELAY = LO_DELAY + CLK_PHASE
CLK_EDGE0 = CLK_DELAY + EDGE / 2
BRIDGE_DELAY = 10e-12
DATA_EDGE = 80e-12


def d_change(word):
    """Time at which the cells' D moves to the given word (50% of its edge)."""
    return CLK_EDGE0 + (word + 1) * T_CLK + BRIDGE_DELAY + DATA_EDGE / 2


def spice_params():
    """The clock plan as SPICE .param lines for the benches."""
    values = {
        "t_lo": T_LO,
        "t_clk": T_CLK,
        "t_edge": EDGE,
        "lo_delay": LO_DELAY,
        "clk_delay": CLK_DELAY,
        "bridge_delay": BRIDGE_DELAY,
        "data_edge": DATA_EDGE,
    }
    return [f".param {name}={value:.9e}" for name, value in values.items()]
