# Logic top level and registers

`rtl/kawa_logic.sv` is the logic top level. It contains the control (`kawa_ctrl`), the register
block (`kawa_regs`) and a reference-loss watchdog. The control runs on clk_core (f_ref/4) and the
registers on the APB clock pclk. Each domain has its own asynchronous active-low reset, whose
release is synchronised by two flops in that domain. The presets of `kawa_ctrl` are tied to zero
and `preset_track` is tied low, so the control always starts with the full sequence.

## Ports

| port | width | direction | function |
|---|---|---|---|
| clk_core | 1 | in | core clock from div4, f_ref/4 |
| clk_phase | 1 | in | div4's second toggle, gates ld |
| rst_n | 1 | in | core reset, active low |
| q | 1 | in | phase detector decision, 1 = lengthen |
| pclk | 1 | in | APB clock, 20 to 200 MHz |
| presetn | 1 | in | APB reset, active low |
| psel, penable, pwrite | 1 each | in | APB3 control |
| paddr | 8 | in | byte address |
| pwdata | 32 | in | write data |
| prdata | 32 | out | read data, 0 outside a mapped read |
| pready | 1 | out | tied high, no wait states |
| pslverr | 1 | out | high in the access phase of an unmapped address |
| coarse | 6 x 4 | out | coarse code per segment (index 0 is segment 1) |
| fine | 6 x 7 | out | fine code per segment |
| ld | 1 | out | segment load enable |
| cal | 1 | out | segment input muxes to the calibration launch |
| pd_sel_a, pd_sel_b | 7 each | out | detector mux selects, one-hot |
| pd_trim | 5 | out | detector skew trim |
| lock | 1 | out | lock flag, cleared by the watchdog when clk_core stops |

## Register map

Registers are 32 bits wide at word-aligned byte addresses. Bits not listed read as 0 and ignore
writes. A write to a read-only register is ignored without an error.

| address | register | field | bits | reset | access | function |
|---|---|---|---|---|---|---|
| 0x00 | CTRL | mode | 1:0 | 0 | RW | 0 auto, 1 hold, 2 manual; a write of 3 leaves the mode unchanged |
| 0x00 | CTRL | cal_off | 2 | 0 | RW | skip PDCAL and CAL on the next sequence |
| 0x00 | CTRL | restart | 3 | 0 | W | writing 1 sends the control back to RESET; reads 0 |
| 0x04 | STATUS | lock | 0 | 0 | RO | lock flag, low while the reference is lost |
| 0x04 | STATUS | lol | 1 | 0 | RW1C | loss of lock seen since the last clear, also set while the line is longer than one period at minimum delay |
| 0x04 | STATUS | cal_fail | 2 | 0 | RO | calibration trims out of range, trims zeroed |
| 0x04 | STATUS | ref_lost | 3 | 0 | RO | watchdog: clk_core has stopped |
| 0x04 | STATUS | state | 6:4 | 0 | RO | sequencer state (table below) |
| 0x08 | COARSE | coarse | 23:0 | 0 | R | live coarse codes, segment k in bits 4k-1:4k-4 |
| 0x08 | COARSE | manual coarse | 3:0 | 0 | W | coarse code of every segment in manual mode |
| 0x0C + 4k | FINE0 to FINE5 | fine | 6:0 | 0 | R | live fine code of segment k+1 |
| 0x0C + 4k | FINE0 to FINE5 | manual fine | 6:0 | 0 | W | fine code of segment k+1 in manual mode |
| 0x24 + 4k | TRIM0 to TRIM5 | trim | 7:0 | 0 | RO | calibration trim of segment k+1, two's complement |
| 0x3C | PD_TRIM | pd_trim | 4:0 | 0 | RO | detector skew trim |
| 0x40 | LOCK_CFG | lol_window | 3:0 | 4 | RW | shadow-tracker window in detector trim steps |
| 0x44 | ID | id | 31:0 | 0x4B415701 | RO | block identifier |

Every other address, 0x48 to 0xFF and any address that is not a multiple of 4, sets PSLVERR in the
access phase, reads 0 and ignores writes.

COARSE and FINE read the codes that drive the line and write the manual codes. The manual codes
are held in the register block and act only in manual mode, so they should be written before
manual mode is selected. Reading them back in manual mode returns them once they drive the line.

| state | name |
|---|---|
| 0 | RESET |
| 1 | COARSE |
| 2 | PDCAL |
| 3 | CAL |
| 4 | TRACK |
| 5 | HOLD (hold and manual) |

## Modes

In auto mode the control runs RESET, COARSE, PDCAL, CAL and TRACK and tracks from then on. Hold
freezes the codes once the control is in TRACK, and manual drives every segment from the manual
codes. In both, decisions never send the control to RESET. A shadow tracker moves the detector trim
instead, and when it has drifted by lol_window steps from the calibrated trim, lol is set and lock
is cleared. Returning to auto resumes TRACK from the frozen codes, levelled so that they form a
thermometer when every segment has the same coarse code. With cal_off set, the sequence
goes from COARSE straight to TRACK with zero trims and the detector trim at mid-range. The
sequencer and both frozen modes belong to `kawa_ctrl`.

## Clock crossing

The configuration (mode, cal_off, lol_window and the manual codes) is one bundle held in pclk
registers. It is sent to clk_core over and over through a toggle request and acknowledge, each
synchronised by two flops, and the receiving side copies the whole bundle once the request has
passed its synchroniser, so a multi-bit field never arrives half changed. A write takes effect
within about eight cycles of each clock. Because the bundle is resent all the time, a reset of
either domain alone is followed by a fresh copy with no software action.

Restart is a toggle in pclk, synchronised into clk_core and turned into a one-cycle pulse. Two
restarts must be written at least three clk_core cycles apart to give two pulses. A core reset
while the toggle is set gives one extra pulse right after release, which is harmless because the
control is in RESET then.

Status and codes come back through a snapshot of the same kind, taken in clk_core and copied into
pclk registers. A read returns values at most about eight cycles of each clock old. STATUS.lol is
set in clk_core on each rising edge of the control's lol and cleared by writing 1 to it, so a clear
works while the control still holds lol high and a new loss of lock sets it again.

## Reference-loss watchdog

clk_core stops with the reference, so the core cannot clear its own lock flag. A three-bit counter
in clk_core gives a heartbeat at clk_core/8, which pclk synchronises. After 64 pclk cycles without
a heartbeat edge, ref_lost rises and the lock output and STATUS.lock go low. The first heartbeat
edge after the reference returns clears ref_lost. The heartbeat is held while the core is in reset,
so ref_lost also rises then, when lock is low anyway. The limits on pclk come from the heartbeat
period (64 to 80 ns): below 20 MHz a heartbeat level can be missed, and above 200 MHz the 64-cycle
window gets short against it.

## Implementation checks

These were run on `kawa_logic` with `kawa_ctrl` from branch ctrl at commit 3bd7763:

| check | command | result |
|---|---|---|
| lint | `verilator --lint-only -Wall --top-module kawa_logic rtl/kawa_logic.sv rtl/kawa_regs.sv rtl/kawa_ctrl.sv` | no warnings |
| synthesis | Yosys `read_slang` of the three files, `synth -top kawa_logic`, `check -assert` | passes, no latches, 4574 generic cells (782 in `kawa_regs` alone) |
| register map | `tests/test_regs.py` (Icarus, `tests/logic/kawa_regs_tb.sv`) | 0 failed checks |

Yosys reports that it cannot sort the cells of `kawa_logic` topologically. The same message
appears when `kawa_ctrl` is synthesised alone and not for `kawa_regs`, and `check -assert` finds no
combinational loop.
