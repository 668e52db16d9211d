"""Clock plan shared by the stimulus writer and the measurements."""

F_LO = 403.0e6
F_S = F_LO / 2
T_LO = 1.0 / F_LO
T_CLK = 1.0 / F_S

# two-tone plan: tones at the carrier plus and minus fs/32
TWO_TONE_WORDS = 32
TWO_TONE_PERIOD = TWO_TONE_WORDS * T_CLK

# bench clock plan: LO_IN starts low and rises first at LO_DELAY, and CLK
# rises on an LO_IN falling edge at every corner, so the word clock flop in
# the LO driver samples CLK half an LO period away from either CLK edge
EDGE = 60e-12
LO_DELAY = 1.0e-9
CLK_PHASE = T_LO / 2
CLK_DELAY = LO_DELAY + CLK_PHASE
CLK_EDGE0 = CLK_DELAY + EDGE / 2
BRIDGE_DELAY = 10e-12
DATA_EDGE = 80e-12


# The output register launches word n on CLK edge n + 1. The capture flops
# take it 1.5 LO periods later, flop A on the next LO falling edge, and the
# switches follow flop A from the LO rising edge after that.
SWITCH_LATENCY = 2.5 * T_LO


def d_change(word):
    """LO_IN edge at which the switches take the given word (before the LO driver's delay)."""
    return CLK_EDGE0 + (word + 1) * T_CLK + SWITCH_LATENCY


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
