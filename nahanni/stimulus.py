"""Code sequences of the circuit benches, written as XSPICE d_source files."""

import argparse
import math
import pathlib

import numpy as np

from . import timing


RESET_WORDS = 1

# INL operating points: 21 states for superposition, four codes measured
# directly, then code 0 again to show that the solution does not depend on
# the order of the points
INL_STATES = [0, 1, 2, 4, 8] + [16 * k for k in range(1, 16)] + [255]
INL_DIRECT = [64, 127, 128, 191]
INL_REPEAT = 0

# Word-load check: a few codes loaded through the logic, the capture flops
# and flop A by LO bursts of four periods, with LO_IN held high in between.
LOAD_CODES = [255, 0, 90, 165]
LOAD_SLOT_WORDS = 4
LOAD_BURST_PERIODS = 4
# A burst edge written to seven digits lands within a femtosecond of the CLK
# edge it shares, and ngspice then stops on a time step of 1e-23 s, so every
# burst runs this much behind that edge.
LOAD_BURST_LAG = 2e-12

# Every record is read over an even number of LO periods, which are whole
# word periods, so the word clock's own feedthrough drops out. The figures
# themselves take MEASURE_CYCLES, SETTLE after the LO starts. The full-scale
# carrier takes STEP_SETTLE after its step from code 128 or from the two-tone
# codes, because only the board has to settle then (1% in 2.5 ns) and the
# mixing DAC's mean current does not move with the code.
SETTLE = 4 * timing.T_LO
STEP_SETTLE = 2 * timing.T_LO
MEASURE_CYCLES = 4
REFERENCE_CYCLES = 2


def hold_words(cycles, settle):
    """Words that hold a code through a settling time and a record of whole LO periods."""
    return math.ceil((settle + cycles * timing.T_LO) / timing.T_CLK - 1e-9)


FULLSCALE_WORDS = hold_words(MEASURE_CYCLES, STEP_SETTLE)

# Model points: the carrier at codes -N/2, -N/4, +N/4 and +N/2 about
# mid-scale, each held for MODEL_WORDS words and read over MODEL_CYCLES LO
# periods at the end of its hold. The die's output current settles to 2e-3
# of its step within 7.5 ns, where the load voltage takes some 25 ns because
# of the board (design note on the model points).
MODEL_CODES = [191, 255, 64, 0]
MODEL_WORDS = 4
MODEL_CYCLES = 4
LEAKAGE_FULL_WORDS = hold_words(REFERENCE_CYCLES, STEP_SETTLE)
TWO_TONE_REFERENCE_WORDS = hold_words(REFERENCE_CYCLES, STEP_SETTLE)

# The two-tone codes follow the reset code 128 from the word where their
# envelope crosses zero, so the board sees no step in the carrier or in the
# mean current, and a few words settle it.
TWO_TONE_FIRST_CODE = 8
TWO_TONE_SETTLE_WORDS = 6
FIXTURE_STEP = 20e-9

# Word timing check: every cell's data falls and rises at least once, and is
# held for a word in both states.
RETIME_CODES = [255, 0, 0, 255, 255, 0]


def two_tone_codes(phase=0.0, words=timing.TWO_TONE_WORDS):
    """Two tones at fs/32 around the carrier, each at a quarter of full scale."""
    return [
        int(math.floor(127.5 + 63.75 * math.cos(2 * math.pi * n / words + phase) + 0.5))
        for n in range(words)
    ]


def ideal_sidebands(codes, offsets):
    """Complex sidebands of the quantized sequence itself on an ideal mixing DAC.

    The carrier amplitude of a word is 2*code - 255, held for one word, so the
    sideband k bins from the carrier is the DFT of that envelope times the
    hold's sinc and its half-word delay. Word 0 starts the record.
    """
    envelope = 2.0 * np.asarray(codes, dtype=float) - 255.0
    count = len(envelope)
    if count < 2 or not np.all(np.isfinite(envelope)):
        raise ValueError("the sidebands need a sequence of at least two finite codes")
    spectrum = np.fft.fft(envelope) / count
    return {
        k: spectrum[k % count] * np.sinc(k / count) * np.exp(-1j * math.pi * k / count)
        for k in offsets
    }


def ideal_im3_dbc(codes):
    """IM3 of the quantized sequence itself on an ideal mixing DAC."""
    sidebands = {k: abs(value) for k, value in ideal_sidebands(codes, [-3, -1, 1, 3]).items()}
    tones = min(sidebands[1], sidebands[-1])
    products = max(sidebands[3], sidebands[-3])
    return 20.0 * math.log10(products / tones)


def dsource_lines(words, clk_edge0, reset_words=RESET_WORDS):
    """d_source lines for rst_n and code[7:0], one line per word.

    Word n is presented half a CLK period before CLK edge n, so the input
    register takes it at edge n and the cells' D changes just after edge n + 1.
    Reset is held low through the first words, which then carry code 128.
    """
    lines = ["* time rst_n code[7] .. code[0]"]
    for index, code in enumerate(words):
        if not 0 <= code <= 255:
            raise ValueError(f"code {code} out of range")
        start = 0.0 if index == 0 else clk_edge0 + (index - 0.5) * timing.T_CLK
        reset = "0s" if index < reset_words else "1s"
        bits = " ".join("1s" if code & (1 << bit) else "0s" for bit in range(7, -1, -1))
        lines.append(f"{start:.6e} {reset} {bits}")
    return lines


def inl_codes(bench):
    """Codes of the INL operating points in the order the bench takes them."""
    codes = INL_STATES + INL_DIRECT if bench == "inl" else list(range(256))
    return codes + [INL_REPEAT]


def schedule(bench, phase=0.0):
    """Words of one bench: reset at code 128, then the bench's own codes."""
    reset = [128] * RESET_WORDS
    if bench == "fullscale":
        return reset + [255] * FULLSCALE_WORDS
    if bench == "leakage":
        return reset + [128] * leakage_mid_words() + [255] * LEAKAGE_FULL_WORDS
    if bench == "twotone":
        pattern = two_tone_codes(phase) * 3
        record = pattern[TWO_TONE_FIRST_CODE : TWO_TONE_FIRST_CODE + TWO_TONE_SETTLE_WORDS + timing.TWO_TONE_WORDS]
        return reset + record + [255] * TWO_TONE_REFERENCE_WORDS
    if bench == "inl_load":
        return reset + [code for code in LOAD_CODES for _ in range(LOAD_SLOT_WORDS)]
    if bench == "model":
        return reset + [code for code in MODEL_CODES for _ in range(MODEL_WORDS)]
    if bench == "retime":
        return reset + RETIME_CODES
    raise ValueError(f"no schedule for bench {bench}")


def leakage_mid_words():
    """Words of code 128 after reset that cover the code-128 record from the LO's start."""
    end = timing.LO_DELAY + SETTLE + MEASURE_CYCLES * timing.T_LO
    words = 0
    while timing.d_change(RESET_WORDS + words) < end:
        words += 1
    return words


def two_tone_first_word():
    """Index in the twotone schedule of the first word of the coherent record."""
    return RESET_WORDS + TWO_TONE_SETTLE_WORDS


def two_tone_start():
    """Switch time of the first word of the coherent two-tone record."""
    return timing.d_change(two_tone_first_word())


def two_tone_reference_start():
    """Switch time of the first full-scale word after the two-tone record."""
    return timing.d_change(two_tone_first_word() + timing.TWO_TONE_WORDS)


def fullscale_start():
    """Start of the full-scale record, STEP_SETTLE after the step from code 128."""
    return timing.d_change(RESET_WORDS) + STEP_SETTLE


def model_window(point):
    """Start of a model point's record: whole LO periods from the LO's first edge.

    The record ends at the LO_IN edge where the next code reaches the
    switches, before the LO driver's delay, and every window starts at the
    same LO phase, so the carrier phases of the points can be compared.
    """
    first = RESET_WORDS + point * MODEL_WORDS
    end = timing.d_change(first + MODEL_WORDS)
    periods = math.floor((end - timing.LO_DELAY) / timing.T_LO) - MODEL_CYCLES
    start = timing.LO_DELAY + periods * timing.T_LO
    if start < timing.d_change(first) + SETTLE / 2:
        raise ValueError("a model point is held too briefly for its record")
    return start


def load_burst_start(slot):
    """First LO_IN falling edge of the burst that loads slot's code.

    The burst starts on the CLK edge after the one that launches the code, on
    the LO_IN falling edge that belongs to the running LO's phase, so its four
    rising edges sample CLK half an LO period away from every CLK edge.
    """
    word = RESET_WORDS + slot * LOAD_SLOT_WORDS
    return timing.CLK_DELAY + (word + 2) * timing.T_CLK + LOAD_BURST_LAG


def load_check_time(slot):
    """End of slot's static hold, where the loaded state is read."""
    return load_burst_start(slot + 1) - timing.T_LO / 2


def load_lo_lines():
    """PWL source of LO_IN for the word-load check: held high, four-period bursts."""
    high, edge = "{vddl}", timing.EDGE
    points = [(0.0, high)]
    for slot in range(len(LOAD_CODES)):
        start = load_burst_start(slot)
        for period in range(LOAD_BURST_PERIODS):
            fall = start + period * timing.T_LO
            rise = fall + timing.T_LO / 2
            points += [(fall, high), (fall + edge, "0"), (rise, "0"), (rise + edge, high)]
    body = " ".join(f"{time:.6e} {value}" for time, value in points)
    return [f"vlo lo_src 0 pwl({body})", "rlo lo_src LO_IN 50"]


def stop_time(bench):
    """End of a bench's transient: where a word after its last one would reach the switches.

    The word timing check runs half an LO period further, past the LO rising
    edge where flop B would take that word behind the LO driver's delay.
    """
    words = len(schedule(bench))
    extra = timing.T_LO / 2 if bench == "retime" else 0.0
    return timing.d_change(words - 1) + timing.T_CLK + extra


def plan_params():
    """SPICE parameters of the clock plan and of each bench's run length."""
    lines = timing.spice_params()
    for bench in BENCHES:
        lines.append(f".param tstop_{bench}={stop_time(bench):.9e}")
    lines.append(f".param t_two_tone_begin={timing.d_change(RESET_WORDS):.9e}")
    lines.append(f".param two_tone_first_code={TWO_TONE_FIRST_CODE}")
    lines.append(f".param t_two_tone={two_tone_start():.9e}")
    lines.append(f".param t_two_tone_reference={two_tone_reference_start():.9e}")
    lines.append(f".param fixture_step={FIXTURE_STEP:.9e}")
    lines.append(f".param t_stress_start={fullscale_start():.9e}")
    return lines


def write_cases(folder, plan):
    """Every bench's code file and the clock plan, as the benches read them."""
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    written = []
    for bench in BENCHES:
        lines = dsource_lines(schedule(bench), timing.CLK_EDGE0)
        header = f"* {bench} codes, generated by python3 -m nahanni.stimulus; do not edit"
        path = folder / f"{bench}_codes.txt"
        path.write_text("\n".join([header] + lines) + "\n")
        written.append(path)
    plan = pathlib.Path(plan)
    header = "* bench clock plan, generated by python3 -m nahanni.stimulus; do not edit"
    plan.write_text("\n".join([header] + plan_params()) + "\n")
    written.append(plan)
    burst = plan.parent / "inl_load_lo.spice"
    header = "* LO_IN bursts of the word-load check, generated by python3 -m nahanni.stimulus; do not edit"
    burst.write_text("\n".join([header] + load_lo_lines()) + "\n")
    written.append(burst)
    start = plan.parent / "start_code128.spice"
    header = "* cell flops loaded with code 128, generated by python3 -m nahanni.stimulus; do not edit"
    start.write_text("\n".join([header] + start_lines(128)) + "\n")
    written.append(start)
    state = plan.parent / "inl_state.spice"
    header = "* INL operating-point state of every cell, generated by python3 -m nahanni.stimulus; do not edit"
    state.write_text("\n".join([header] + inl_state_lines()) + "\n")
    written.append(state)
    return written


BENCHES = ["fullscale", "leakage", "twotone", "inl_load", "model", "retime"]

# capture and retiming flops of every cell in the die: a master node that
# holds D and a slave node that holds its complement
CELLS = [f"t{index}" for index in range(1, 16)] + [f"b{bit}" for bit in range(4)]
FLOPS = ["xfc", "xfa", "xfb"]
WORD_CLOCK_FLOP = "xdut.xlo.xfw"


def cell_bits(code):
    """D of every cell at a code, in the order of CELLS."""
    upper, lower = code >> 4, code & 15
    return [index <= upper for index in range(1, 16)] + [bool(lower & (1 << bit)) for bit in range(4)]


def flop_node(cell, flop, node):
    """A cell flop's storage node in the drawn array's flat netlist (xt1/xfa/m becomes xt1_xfa_m)."""
    return f"xdut.xarr.x{cell}_{flop}_{node}"


def start_lines(code=128):
    """.ic lines that load every cell's flops with a code.

    The word clock flop starts at the CLK level that it samples first, which
    is low, because CLK rises only after the first LO_IN rising edge.
    """
    lines = [f".ic v({WORD_CLOCK_FLOP}.m)=0 v({WORD_CLOCK_FLOP}.s)={{vddl}}"]
    for cell, bit in zip(CELLS, cell_bits(code)):
        high, low = ("{vddl}", "0") if bit else ("0", "{vddl}")
        for flop in FLOPS:
            master = flop_node(cell, flop, "m")
            slave = flop_node(cell, flop, "s")
            lines.append(f".ic v({master})={high} v({slave})={low}")
    return lines


def bit_expression(cell):
    """Behavioural expression of a cell's data bit from the code voltage V(code)."""
    index = int(cell[1:])
    if cell[0] == "t":
        return f"(V(code) > {16 * index - 0.5} ? 1 : 0)"
    low, high = 2**index, 2 ** (index + 1)
    return f"(floor((V(code) + 0.5)/{low}) - 2*floor((V(code) + 0.5)/{high}))"


def inl_state_lines():
    """Data inputs and storage holds of every cell, set by one code source.

    With the LO held high, flop A's slave node s and flop B's master node m
    are the two bistable nodes of a cell. Each is held at its commanded level
    by a source through an ammeter, so the operating point has one solution,
    and the ammeter shows whether the flop holds that level by itself. The
    capture flop's two nodes are held at the levels that D gives them, since
    the word clock rests in either state and flop A's master follows QC.
    """
    lines = ["vcode code 0 0", "", "* data inputs"]
    for cell in CELLS:
        lines.append(f"bdata_{cell} {cell.upper()} 0 V = {{vddl}} * {bit_expression(cell)}")
    lines += ["", "* storage holds, the word clock flop's first, at the CLK level it samples"]
    lines.append(f"vhold_word_clock {WORD_CLOCK_FLOP}.m 0 0")
    for cell in CELLS:
        lines.append(f"bhold_{cell}_a hold_{cell}_a 0 V = {{vddl}} - V({cell.upper()})")
        lines.append(f"vhold_{cell}_a {flop_node(cell, 'xfa', 's')} hold_{cell}_a 0")
        lines.append(f"bhold_{cell}_b hold_{cell}_b 0 V = V({cell.upper()})")
        lines.append(f"vhold_{cell}_b {flop_node(cell, 'xfb', 'm')} hold_{cell}_b 0")
        lines.append(f"vhold_{cell}_cm {flop_node(cell, 'xfc', 'm')} {cell.upper()} 0")
        lines.append(f"vhold_{cell}_cs {flop_node(cell, 'xfc', 's')} hold_{cell}_a 0")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--cases", type=pathlib.Path, default=pathlib.Path("tests/cases"))
    parser.add_argument("--plan", type=pathlib.Path, default=pathlib.Path("benches/clock_plan.spice"))
    args = parser.parse_args(argv)
    for path in write_cases(args.cases, args.plan):
        print(path)


if __name__ == "__main__":
    main()
