"""Node order of the kawa_cosim d_cosim element, and its bridge and model lines.

d_cosim takes the first node of a list as the most significant bit of the
Verilog port, so both lists below run from the top bit down.
"""

from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
LIBRARY = ROOT / "build" / "cosim" / "kawa_cosim.so"

SEGMENTS = 6
OUTPUT_WIDTH = 90


def output_bit_names():
    """Signal name of every dout bit, indexed by bit number."""
    names = [None] * OUTPUT_WIDTH
    for k in range(1, SEGMENTS + 1):
        base = 11 * (k - 1)
        for bit in range(7):
            names[base + bit] = f"fine{k}[{bit}]"
        for bit in range(4):
            names[base + 7 + bit] = f"coarse{k}[{bit}]"
    for bit in range(7):
        names[66 + bit] = f"pd_sel_a[{bit}]"
        names[73 + bit] = f"pd_sel_b[{bit}]"
    for bit in range(5):
        names[80 + bit] = f"pd_trim[{bit}]"
    names[85] = "cal"
    names[86] = "lock"
    names[87] = "lol"
    names[88] = "ld"
    names[89] = "cal_fail"
    return names


def default_net(signal, suffix="_d"):
    """Net name for a signal name such as fine3[2] (fine3_2_d)."""
    return signal.replace("[", "_").replace("]", "") + suffix


def inputs(clk, q, rst, phase):
    """A-element input nodes: din[3] = clk_phase, din[2] = rst_n, din[1] = q, din[0] = clk_core."""
    return [phase, rst, q, clk]


def outputs(name_of_bit=default_net):
    """A-element output nodes, dout[89] first.

    name_of_bit maps a signal name (for example fine1[0] or lock) to a net.
    """
    names = output_bit_names()
    return [name_of_bit(names[bit]) for bit in reversed(range(OUTPUT_WIDTH))]


def output_bit(signal):
    """dout bit number of a signal name."""
    return output_bit_names().index(signal)


def model_line(name="kawa_logic", library=LIBRARY, delay=300e-12):
    """d_cosim model with its output delay set (the default is 1 ns)."""
    return f'.model {name} d_cosim(simulation="{Path(library).resolve()}" delay={delay:g})'


def element_line(instance, input_nodes, output_nodes, model="kawa_logic"):
    return f"{instance} [ {' '.join(input_nodes)} ] [ {' '.join(output_nodes)} ] {model}"


def adc_bridge_model(name="kawa_adc", vdd="vdd", delay=10e-12):
    """Analog-to-digital bridge at mid-rail; both delays set (default 1 ns)."""
    return (f".model {name} adc_bridge(in_low={{0.5*{vdd}}} in_high={{0.5*{vdd}}} "
            f"rise_delay={delay:g} fall_delay={delay:g})")


def dac_bridge_model(name="kawa_dac", vdd="vdd", edge=100e-12):
    """Digital-to-analog bridge to the rails with about 100 ps edges."""
    return (f".model {name} dac_bridge(out_low=0 out_high={{{vdd}}} out_undef={{0.5*{vdd}}} "
            f"input_load=1e-15 t_rise={edge:g} t_fall={edge:g})")


def adc_bridge_lines(analog, digital, model="kawa_adc", prefix="aadc_"):
    """One adc_bridge instance for each analog net, feeding the digital net of the same index."""
    return [f"{prefix}{d} [ {a} ] [ {d} ] {model}" for a, d in zip(analog, digital)]


def dac_bridge_lines(digital, analog, model="kawa_dac", prefix="adac_"):
    """One dac_bridge instance for each digital net."""
    return [f"{prefix}{d} [ {d} ] [ {a} ] {model}" for d, a in zip(digital, analog)]
