"""Loop model deck: reference, six segment delays, detector, div4 and the logic through d_cosim."""

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "bench"))

import cosim_ports  # noqa: E402

SEGMENTS = 6
COARSE_BITS = 4
FINE_BITS = 7
TRIM_BITS = 5
TAPS = 7

# XSPICE raises any shorter digital delay to 1 ps, so every gate is given exactly that
GATE = 1e-12
LD_DELAY = 100e-12
DIVIDER_TOGGLE = 190e-12
DIVIDER_NOR = 110e-12
PHASE_BUFFER = 120e-12
SAMPLER_BASE = 100e-12
FIRST_EDGE = 1e-9
RESET_RELEASE = 2e-9

MUX_TABLE = "01010011"


class Deck:
    def __init__(self):
        self.lines = []
        self.models = []

    def add(self, *lines):
        self.lines.extend(lines)

    def buffer(self, name, source, output, delay):
        if delay < GATE:
            raise ValueError(f"{name}: delay {delay * 1e12:.3f} ps is below one gate")
        self.add(f"a{name} {source} {output} m_{name}")
        self.models.append(f".model m_{name} d_buffer(rise_delay={delay:.15g} fall_delay={delay:.15g})")

    def text(self):
        return "\n".join(self.lines + self.models) + "\n"


def variable_delay(deck, name, source, output, fixed, weights, bits, enable):
    """Delay of fixed + sum(bits[i] * weights[i]) from source to output.

    Each weight is a stage of two paths and a mux. A stage takes its bit only while both of its
    paths and every net of enable are high, so the mux never switches between unequal levels and
    an edge in flight is never cut.
    """
    overhead = sum(2 * GATE + max(0.0, -weight) for weight in weights)
    node = f"{name}_b"
    deck.buffer(f"{name}_b", source, node, fixed - overhead)
    for i, (weight, bit) in enumerate(zip(weights, bits)):
        low, high, select = f"{name}_{i}l", f"{name}_{i}h", f"{name}_{i}s"
        deck.buffer(low, node, low, GATE + max(0.0, -weight))
        deck.buffer(high, node, high, GATE + max(0.0, weight))
        deck.add(f"a{name}_{i}e [ {low} {high} {' '.join(enable)} ] {name}_{i}e and{2 + len(enable)}",
                 f"a{name}_{i}q {bit} {name}_{i}e NULL NULL {select} NULL latch")
        node = output if i == len(weights) - 1 else f"{name}_{i}o"
        deck.add(f"a{name}_{i}m [ {low} {high} {select} ] {node} mux")


def logic_nets():
    names = cosim_ports.output_bit_names()
    return {name: cosim_ports.default_net(name) for name in names}


def build(fit, period, offsets, stop, record, hold=None):
    """Model deck text, run in a folder that holds preset.hex.

    With hold, the run ends that long after the lock flag first rises, or at stop if it never does.
    """
    nets = logic_nets()
    line, detector = fit["line"], fit["detector"]
    deck = Deck()
    deck.add("* kawa-edge loop model", ".options method=trap", "")

    # reference
    phase = 360 * (0.5 - FIRST_EDGE / period)
    deck.add("* reference, tap0 and the cal launch are one node",
             "vcontrol control 0 0",
             "areference control tap0 reference",
             f".model reference d_osc(cntl_array=[0 1] freq_array=[{1 / period:.15g} {1 / period:.15g}] "
             f"duty_cycle=0.5 init_phase={phase:.15g} rise_delay={GATE} fall_delay={GATE})",
             "aone one pullup", "")

    # logic
    ld = nets.get("ld", "one")
    deck.add("* logic on clk_core and the divider's phase",
             f"vreset reset 0 pwl(0 0 {RESET_RELEASE:.6g} 0 {RESET_RELEASE + 0.1e-9:.6g} 1)",
             "areset [ reset ] [ rst_n ] bridge",
             cosim_ports.model_line(delay=LD_DELAY),
             cosim_ports.element_line("alogic", cosim_ports.inputs(clk="clk_core", q="q", rst="rst_n",
                                                                   phase="clk_phase"),
                                      cosim_ports.outputs()), "")

    # segments
    corrections = sorted(line.get("corrections", {}).items())
    weights = line["coarse"] + line["fine"] + [delay for _, delay in corrections]
    for k in range(1, SEGMENTS + 1):
        coarse = [nets[f"coarse{k}[{j}]"] for j in range(COARSE_BITS)]
        fine = [nets[f"fine{k}[{i}]"] for i in range(FINE_BITS)]
        deck.add(f"* segment {k}: input mux, then base, coarse, fine and correction stages",
                 f"ain{k} [ tap{k - 1} tap0 {nets['cal']} ] in{k} mux")
        for code, _ in corrections:
            deck.add(f"ais{k}_{code} [ {' '.join(coarse)} ] is{k}_{code} decode{code}")
        # the segment's strobe is open from its output rise to its input fall, while ld is high
        variable_delay(deck, f"seg{k}", f"in{k}", f"tap{k}", line["base"] + offsets[k - 1] - GATE,
                       weights, coarse + fine + [f"is{k}_{code}" for code, _ in corrections],
                       [ld, f"in{k}", f"tap{k}"])
    for code, _ in corrections:
        table = "".join("1" if value == code else "0" for value in range(1 << COARSE_BITS))
        deck.add(f".model decode{code} d_lut(table_values=\"{table}\" rise_delay={GATE} fall_delay={GATE})")
    deck.add("")

    # detector
    deck.add("* detector: one-hot muxes, trim on the A path, B sampled at the A edge")
    for side in "ab":
        for i in range(TAPS):
            deck.add(f"a{side}sel{i} [ tap{i} {nets[f'pd_sel_{side}[{i}]']} ] {side}and{i} and2")
        deck.add(f"a{side}mux [ {' '.join(f'{side}and{i}' for i in range(TAPS))} ] {side}path or7")
    trim_weights = [detector["step"] * 2 ** i for i in range(TRIM_BITS)]
    variable_delay(deck, "trim", "apath", "aclock", SAMPLER_BASE + detector["trip0"], trim_weights,
                   [nets[f"pd_trim[{i}]"] for i in range(TRIM_BITS)], [])
    resolution = detector["resolution"]
    deck.buffer("early", "bpath", "bearly", SAMPLER_BASE + resolution / 2)
    deck.buffer("late", "bpath", "blate", SAMPLER_BASE - resolution / 2)
    deck.buffer("decide", "aclock", "adecide", 20e-12)
    deck.add("* inside the resolution the flop is undecided and the latch keeps q",
             "alength bearly aclock NULL NULL lengthen NULL flop",
             "ashort blate aclock NULL NULL NULL shorten flop",
             "alatch lengthen shorten adecide NULL NULL q NULL decision", "")

    # divider
    deck.add("* div4: two toggles on the inverted launch and their nor, the second toggle buffered as the phase",
             "alaunchb tap0 launch_b inverter",
             "atoggle1 one launch_b NULL NULL toggle1 NULL toggle",
             "atoggle2 one first NULL NULL toggle2 NULL toggle",
             "acore [ first second ] clk_core nor2")
    deck.buffer("first", "toggle1", "first", DIVIDER_TOGGLE)
    deck.buffer("second", "toggle2", "second", DIVIDER_TOGGLE)
    deck.buffer("phase", "second", "clk_phase", PHASE_BUFFER)
    deck.add("")

    # models
    deck.add(cosim_ports.adc_bridge_model(name="bridge", vdd="1", delay=GATE),
             f".model mux d_lut(table_values=\"{MUX_TABLE}\" rise_delay={GATE} fall_delay={GATE})",
             f".model and2 d_and(rise_delay={GATE} fall_delay={GATE})",
             f".model and5 d_and(rise_delay={GATE} fall_delay={GATE})",
             f".model or7 d_or(rise_delay={GATE} fall_delay={GATE})",
             f".model inverter d_inverter(rise_delay={GATE} fall_delay={GATE})",
             f".model latch d_dlatch(data_delay={GATE} enable_delay={GATE} set_delay={GATE} reset_delay={GATE} "
             f"ic=0 rise_delay={GATE} fall_delay={GATE})",
             f".model flop d_dff(clk_delay={GATE} set_delay={GATE} reset_delay={GATE} ic=0 "
             f"rise_delay={GATE} fall_delay={GATE})",
             f".model decision d_srff(clk_delay={GATE} set_delay={GATE} reset_delay={GATE} ic=0 "
             f"rise_delay={GATE} fall_delay={GATE})",
             f".model toggle d_tff(clk_delay={GATE} set_delay={GATE} reset_delay={GATE} ic=0 "
             f"rise_delay={GATE} fall_delay={GATE})",
             f".model nor2 d_nor(rise_delay={DIVIDER_NOR} fall_delay={DIVIDER_NOR})",
             ".model pullup d_pullup(load=0)", "")

    run = [f"tran 1n {stop:.6g}"]
    if hold is not None:
        deck.add("* lock watch for the early end",
                 f"awatch [ {nets['lock']} ] [ watch ] watch",
                 "rwatch watch 0 1k",
                 ".model watch dac_bridge(out_low=0 out_high=1 out_undef=0.5 t_rise=1e-10 t_fall=1e-10)", "")
        # the first stop halts at the lock rise and is then replaced by a stop at the end of the hold
        run = ["stop when v(watch) > 0.5", *run,
               "let halted = time[length(time) - 1]",
               f"if halted < {stop * (1 - 1e-9):.9g}",
               f"  let finish = halted + {hold:.6g}",
               "  delete all",
               "  stop when time > $&finish",
               "  resume",
               "end"]
    deck.add(".control", *run,
             f"eprint {' '.join(record)} > events.txt",
             "rusage trantime",
             ".endc", ".end")
    return deck.text()
