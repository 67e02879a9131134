# Logic in ngspice (kawa_cosim)

`rtl/kawa_cosim.sv` wraps kawa_ctrl for the d_cosim element of ngspice 45. Verilator compiles it
into `build/cosim/kawa_cosim.so` through ngspice's `vlnggen` script. The wrapper is for
simulation only and reads its presets from a file. The logic runs in auto mode with calibration
on, no restart, no manual codes and a shadow window of 8.

## Build

```
make -f rtl/cosim.mk cosim
```

The top Makefile includes `rtl/cosim.mk`, so `make cosim` does the same. The build runs in
`build/cosim` and takes about 15 s. vlnggen names the library after the first argument ending in
`.v` and returns 0 even when Verilator fails, so the fragment copies the wrapper to
`kawa_cosim.v`, checks that the library exists and checks the port order and widths in the generated
`Vlng.h`. No architecture flag is passed to the compiler.

## Node order

d_cosim maps the first node of a list to the most significant bit of the Verilog port. Both lists
therefore run from the top bit down. `bench/cosim_ports.py` is the one place that builds them:
`inputs(clk, q, rst, phase)` returns the input list, `outputs(name_of_bit)` the output list, and
`model_line()`, `adc_bridge_model()` and `dac_bridge_model()` the model lines with every delay
set.

| input node | bit | signal |
|---|---|---|
| 1 | din[3] | clk_phase |
| 2 | din[2] | rst_n |
| 3 | din[1] | q |
| 4 | din[0] | clk_core |

| dout bits | signal |
|---|---|
| 89 | cal_fail |
| 88 | ld |
| 87 | lol |
| 86 | lock |
| 85 | cal |
| 84:80 | pd_trim[4:0] |
| 79:73 | pd_sel_b[6:0] |
| 72:66 | pd_sel_a[6:0] |
| 11(k-1)+10 : 11(k-1)+7 | coarse of segment k = 1..6 |
| 11(k-1)+6 : 11(k-1) | fine of segment k = 1..6 |

The first output node is dout[89] and the last is dout[0]. The 90 bits leave the module in three
ports (dout_a = dout[89:64], dout_b = dout[63:32], dout_c = dout[31:0]), which vlnggen lists in
that order, so on the node list they read exactly as one vector. The signal names of
`output_bit_names()` are `ld` and `cal_fail` for the two top bits, so a bench that maps names to
core nets can drive the core's `ld` net directly.

`ld` is combinational in clk_phase inside the logic, so through d_cosim it follows clk_phase by
one output delay. It falls about one reference period before the rising clk edge that moves the
codes, so a bench needs no extra delay on the code nets.

The d_cosim output delay defaults to 1 ns and is set to 300 ps by `model_line()`. The adc_bridge
thresholds are at vdd/2 with 10 ps delays, and the dac_bridge drives 0 to `{vdd}` with 100 ps
edges.

## Preset file

`preset.hex` is read from the simulator's working directory with `$readmemh` at time 0. It holds 15
hex words, one a line:

| word | content |
|---|---|
| 0 | coarse code |
| 1 to 6 | fine code of segments 1 to 6 |
| 7 | pd_trim |
| 8 to 13 | trim of segments 1 to 6, 8-bit two's complement |
| 14 | 1: start TRACK from words 0 to 13; 0: cold start through the whole sequence |

With word 14 at 0 the other words are read but not used. A missing or short file prints
`%Error: kawa_cosim: preset.hex missing or shorter than 15 words` and ends ngspice with exit
status 1, so a file of the old 14-word layout is refused.

## Verification

`tests/test_cosim.py` builds the library and runs a deck with a pulse clock at 62.5 MHz, a PWL q
pattern and reset, all through adc_bridge, and the 90 outputs through dac_bridge. clk is high in the first
quarter of its period and clk_phase in the second and third, as div4 drives them. The presets give
every segment a different fine code (trims 0, 1, -2, 3, -4, 5 about a common code of 50), with
asymmetric coarse and pd_trim values. The whole output word is compared with a Python model of the
tracking rules, including lock, after each of 27 decisions in three quarters of the clk period: ld
must be low while clk is high and in the last quarter, and high while clk_phase is high after
every edge that changed a code. A second run with word 14 at 0 and q held at 1 checks the RESET
codes and a coarse step on every second edge, with ld low after the edges that change nothing. A
list with clk_phase and rst_n swapped fails both runs. Three more runs check the error on a missing, a
short and a 14-word preset file. The five runs take about 2 s.

## Problems met

An 88-bit output port did not compile. The shim that vlnggen builds in reads every output port
with `port & (1 << i)`, which has no meaning for Verilator's wide type above 64 bits and shifts an
int out of range from 33 to 64 bits. The outputs were split into three ports of at most 32 bits.

A check of the preset file with `$fopen` crashed ngspice with a double free, and `$fatal` on a
missing or short file hung it. The shim deletes its VerilatedContext at the end of setup, and
`$fopen`, `$fatal` and `$finish` all use that context. The wrapper now detects a missing or short
file from a sentinel bit left in every word, prints the error with `$display` and calls the C
library's `exit` through DPI.
