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
# logic drive as in the transistor loop deck: d_cosim output, the code flops, the dac bridge's
# 100 ps ramp to its midpoint, and the adc bridges on the logic's inputs
LOGIC_OUTPUT = 100e-12
CODE_FLOP = 300e-12
DAC_MIDPOINT = 50e-12
INPUT_BRIDGE = 20e-12
SAMPLER_BASE = 100e-12
FIRST_EDGE = 1e-9
RESET_RELEASE = 2e-9

MUX_TABLE = "01010011"


class Deck:
    def __init__(self):
        self.lines = []
        self.models = []
        self.delays = {}

    def add(self, *lines):
        self.lines.extend(lines)

    def buffer(self, name, source, output, delay):
        """A buffer of delay; buffers of equal delay share one model, because ngspice's parse time
        grows with the product of elements and models."""
        if delay < GATE:
            raise ValueError(f"{name}: delay {delay * 1e12:.3f} ps is below one gate")
        value = f"{delay:.15g}"
        if value not in self.delays:
            self.delays[value] = f"m_{name}"
            self.models.append(f".model m_{name} d_buffer(rise_delay={value} fall_delay={value})")
        self.add(f"a{name} {source} {output} {self.delays[value]}")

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


def code_stages(line):
    """Stages of the per-code segment as (name, bits, values), values indexed by the bits' value with
    the first bit lowest: the coarse code, the fine code, then one stage a fine bit for its share of
    the change of the fine range with the coarse code."""
    coarse = [f"c{j}" for j in range(COARSE_BITS)]
    fine = [f"f{i}" for i in range(FINE_BITS)]
    count = 1 << COARSE_BITS
    stages = [("c", coarse, [low - line["low"][0] for low in line["low"]]), ("f", fine, list(line["shape"]))]
    ranges = [(line["high"][c] - line["low"][c]) - line["shape"][-1] for c in range(count)]
    for i in range(FINE_BITS):
        weight = (1 << i) / (len(line["shape"]) - 1)
        stages.append((f"x{i}", coarse + [f"f{i}"], [0.0] * count + [change * weight for change in ranges]))
    return stages


def tree_stage(deck, name, source, output, bits, values):
    """Delay of values[index] from source to output, index being the value of bits (first bit lowest).

    The bits steer the edge down a tree of and gates, top bit first, into one buffer a value, and the
    buffers meet in an or. A branch whose values are all equal ends early in one buffer, lengthened
    by the gates it skips. Only the branch of the applied code carries an edge, so the bits must move
    only while the input and every branch are low. Returns the stage's delay at a value of zero.
    """
    shift = min(values)
    leaves = []

    def branch(node, depth, prefix):
        width = len(bits) - depth
        group = values[prefix << width:(prefix + 1) << width]
        if all(value == group[0] for value in group):
            leaf = f"{name}_v{depth}_{prefix}"
            deck.buffer(leaf, node, leaf, GATE * (1 + width) + (group[0] - shift))
            leaves.append(leaf)
            return
        bit = bits[width - 1]
        for value in (0, 1):
            child = f"{name}_t{depth}_{prefix * 2 + value}"
            deck.add(f"a{child} [ {node} {'' if value else '~'}{bit} ] {child} and2")
            branch(child, depth + 1, prefix * 2 + value)

    branch(source, 0, 0)
    if len(leaves) == 1:
        deck.buffer(f"{name}_or", leaves[0], output, GATE)
    else:
        deck.add(f"a{name}_or [ {' '.join(leaves)} ] {output} anyof")
    return (len(bits) + 2) * GATE - shift


def code_delay(deck, name, source, output, fixed, stages, coarse, fine, enable, direct=None):
    """Delay of fixed plus one value of every stage, chosen by the code latched from coarse and fine.

    The code loads while every net of enable is high and is applied once the input and output are
    both low, so it takes effect at the next rising edge and never moves under an edge in flight.
    direct maps further stage bits to nets that are applied the same way without being loaded.
    """
    keys = [f"c{j}" for j in range(COARSE_BITS)] + [f"f{i}" for i in range(FINE_BITS)]
    applied = {key: f"{name}_{key}" for key in keys + list(direct or {})}
    node, overhead = f"{name}_b", 0.0
    for index, (stage, bits, values) in enumerate(stages):
        after = output if index == len(stages) - 1 else f"{name}_{stage}o"
        overhead += tree_stage(deck, f"{name}_{stage}", node, after, [applied[bit] for bit in bits], values)
        node = after
    deck.buffer(f"{name}_b", source, f"{name}_b", fixed - overhead)
    deck.add(f"a{name}_load [ {' '.join(enable)} ] {name}_load allof",
             f"a{name}_quiet [ {source} {output} ] {name}_quiet nor2gate")
    for key, bit in zip(keys, list(coarse) + list(fine)):
        deck.add(f"a{name}_l{key} {bit} {name}_load NULL NULL {name}_l{key} NULL latch",
                 f"a{applied[key]} {name}_l{key} {name}_quiet NULL NULL {applied[key]} NULL latch")
    for key, net in (direct or {}).items():
        deck.add(f"a{applied[key]} {net} {name}_quiet NULL NULL {applied[key]} NULL latch")


def logic_nets():
    names = cosim_ports.output_bit_names()
    return {name: cosim_ports.default_net(name) for name in names}


def build(fit, period, offsets, stop, record, hold=None, drift=None):
    """Model deck text, run in a folder that holds preset.hex.

    With hold, the run ends that long after the lock flag first rises, or at stop if it never does.
    drift adds its stages to every segment, their bits driven from drift.txt in the run's folder:
    {"stages": [(name, bits, values)], "keys": [bit names]}, segment k's bit key on net drift{k}_key.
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
    deck.add("* logic on clk_core and the divider's phase",
             f"vreset reset 0 pwl(0 0 {RESET_RELEASE:.6g} 0 {RESET_RELEASE + 0.1e-9:.6g} 1)",
             "areset [ reset ] [ rst_n ] bridge",
             cosim_ports.model_line(delay=LOGIC_OUTPUT),
             cosim_ports.element_line("alogic", cosim_ports.inputs(clk="clk_core_l", q="q_l", rst="rst_n",
                                                                   phase="clk_phase_l"),
                                      cosim_ports.outputs()))
    for name in ("clk_core", "q", "clk_phase"):
        deck.buffer(f"{name}_l", name, f"{name}_l", INPUT_BRIDGE)
    deck.buffer("ld_drive", nets["ld"], "ld_s", DAC_MIDPOINT)
    ld = "ld_s"
    bus = {}
    for k in range(1, SEGMENTS + 1):
        for name in [f"coarse{k}[{j}]" for j in range(COARSE_BITS)] + [f"fine{k}[{i}]" for i in range(FINE_BITS)]:
            bus[name] = nets[name] + "s"
            deck.buffer(bus[name], nets[name], bus[name], CODE_FLOP + DAC_MIDPOINT)
    deck.add("")

    # segments
    stages = code_stages(line) + (drift["stages"] if drift else [])
    if drift:
        nets_of = [f"drift{k}_{key}" for k in range(1, SEGMENTS + 1) for key in drift["keys"]]
        deck.add(f"adrift [ {' '.join(nets_of)} ] drift", ".model drift d_source(input_file=\"drift.txt\")")
    for k in range(1, SEGMENTS + 1):
        coarse = [bus[f"coarse{k}[{j}]"] for j in range(COARSE_BITS)]
        fine = [bus[f"fine{k}[{i}]"] for i in range(FINE_BITS)]
        deck.add(f"* segment {k}: input mux, base, then one stage for the coarse code, the fine code "
                 "and each fine bit's share of the range change",
                 f"ain{k} [ tap{k - 1} tap0 {nets['cal']} ] in{k} mux")
        # the segment's strobe is open from its output rise to its input fall, while ld is high
        code_delay(deck, f"seg{k}", f"in{k}", f"tap{k}", line["low"][0] + offsets[k - 1] - GATE,
                   stages, coarse, fine, [ld, f"in{k}", f"tap{k}"],
                   {key: f"drift{k}_{key}" for key in drift["keys"]} if drift else None)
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
    divider = fit["divider"]
    deck.add("* div4: two toggles on the inverted launch and their nor, the second toggle buffered as the phase",
             "alaunchb tap0 launch_b inverter",
             "atoggle1 one launch_b NULL NULL toggle1 NULL toggle",
             "atoggle2 one first NULL NULL toggle2 NULL toggle",
             "acore [ first second ] clk_core nor2")
    deck.buffer("first", "toggle1", "first", divider["toggle1"] - 2 * GATE)
    deck.buffer("second", "toggle2", "second", divider["toggle2"] - GATE)
    deck.buffer("phase", "second", "clk_phase", divider["phase"])
    deck.add("")

    # models
    deck.add(cosim_ports.adc_bridge_model(name="bridge", vdd="1", delay=GATE),
             f".model mux d_lut(table_values=\"{MUX_TABLE}\" rise_delay={GATE} fall_delay={GATE})",
             f".model and2 d_and(rise_delay={GATE} fall_delay={GATE})",
             f".model and5 d_and(rise_delay={GATE} fall_delay={GATE})",
             f".model or7 d_or(rise_delay={GATE} fall_delay={GATE})",
             f".model anyof d_or(rise_delay={GATE} fall_delay={GATE})",
             f".model allof d_and(rise_delay={GATE} fall_delay={GATE})",
             f".model nor2gate d_nor(rise_delay={GATE} fall_delay={GATE})",
             f".model inverter d_inverter(rise_delay={GATE} fall_delay={GATE})",
             f".model latch d_dlatch(data_delay={GATE} enable_delay={GATE} set_delay={GATE} reset_delay={GATE} "
             f"ic=0 rise_delay={GATE} fall_delay={GATE})",
             f".model flop d_dff(clk_delay={GATE} set_delay={GATE} reset_delay={GATE} ic=0 "
             f"rise_delay={GATE} fall_delay={GATE})",
             f".model decision d_srff(clk_delay={GATE} set_delay={GATE} reset_delay={GATE} ic=0 "
             f"rise_delay={GATE} fall_delay={GATE})",
             f".model toggle d_tff(clk_delay={GATE} set_delay={GATE} reset_delay={GATE} ic=0 "
             f"rise_delay={GATE} fall_delay={GATE})",
             f".model nor2 d_nor(rise_delay={divider['nor']:.15g} fall_delay={divider['nor']:.15g})",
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


def segment_check(line, codes, period):
    """Deck of one model segment stepped through codes, each held for two edges, and the file
    text of its code source. The second edge of each code is the one measured."""
    deck = Deck()
    deck.add("* one model segment stepped through its codes", ".options method=trap", "",
             "vcontrol control 0 0",
             "aclock control clk clock",
             f".model clock d_osc(cntl_array=[0 1] freq_array=[{1 / period:.15g} {1 / period:.15g}] "
             f"duty_cycle=0.5 init_phase={360 * (0.5 - FIRST_EDGE / period):.15g} rise_delay={GATE} fall_delay={GATE})",
             "aone one pullup", "azero zero pulldown",
             "ain [ clk clk zero ] in mux")
    coarse = [f"c{j}" for j in range(COARSE_BITS)]
    fine = [f"f{i}" for i in range(FINE_BITS)]
    deck.add(f"acodes [ {' '.join(coarse + fine)} ] codes", ".model codes d_source(input_file=\"codes.txt\")")
    stages = code_stages(line)
    code_delay(deck, "seg", "in", "out", line["low"][0] - GATE, stages, coarse, fine, ["one", "in", "out"])
    deck.add(f".model mux d_lut(table_values=\"{MUX_TABLE}\" rise_delay={GATE} fall_delay={GATE})",
             f".model and2 d_and(rise_delay={GATE} fall_delay={GATE})",
             f".model anyof d_or(rise_delay={GATE} fall_delay={GATE})",
             f".model allof d_and(rise_delay={GATE} fall_delay={GATE})",
             f".model nor2gate d_nor(rise_delay={GATE} fall_delay={GATE})",
             f".model latch d_dlatch(data_delay={GATE} enable_delay={GATE} set_delay={GATE} reset_delay={GATE} "
             f"ic=0 rise_delay={GATE} fall_delay={GATE})",
             ".model pullup d_pullup(load=0)", ".model pulldown d_pulldown(load=0)")
    stop = FIRST_EDGE + (2 * len(codes) + 1) * period
    deck.add(".control", f"tran 1n {stop:.6g}", "eprint clk out > events.txt", "rusage trantime", ".endc", ".end")

    # each code goes on the bus a quarter period before its first edge, while the input is low
    rows = []
    for n, (c, f) in enumerate(codes):
        bits = [c >> j & 1 for j in range(COARSE_BITS)] + [f >> i & 1 for i in range(FINE_BITS)]
        when = FIRST_EDGE + (2 * n - 0.25) * period if n else 0
        rows.append(f"{when:.15g} " + " ".join(f"{bit}s" for bit in bits))
    return deck.text(), "\n".join(rows) + "\n"
