import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "bench"))
sys.path.insert(0, str(ROOT / "tools"))

import cosim_ports  # noqa: E402
from guard import GUARD  # noqa: E402

RUN = ROOT / "build" / "cosim_test"
PERIOD = 16e-9
QUARTER = PERIOD / 4
RELEASE = 2.5 * PERIOD
FIRST = 5
VDD = 1.8

COARSE = 0b1001
PD_TRIM = 0b00011
TRIMS = [0, 1, -2, 3, -4, 5]
COMMON = 50
DECISIONS = [1] * 5 + [0] * 3 + [1, 0] * 8 + [1] * 3


def hex_words(fines, trims, track=1, coarse=COARSE, pd_trim=PD_TRIM):
    words = [coarse, *fines, pd_trim, *[t & 0xFF for t in trims], track]
    return "".join(f"{w:02x}\n" for w in words)


def reference(decisions, fines):
    """Codes, lock, lol and a code change after each decision, as kawa_ctrl takes them."""
    fine = list(fines)
    pointer, gear, last, run = 0, True, None, 0
    history, lock, lol = [], 0, 0
    states = []
    for q in decisions:
        change = last is not None and q != last
        gear = gear and not change
        run = 1 if last is None or change else min(run + 1, 16)
        common = [f - t for f, t in zip(fine, TRIMS)]
        window = history[-8:]
        changes = sum(a != b for a, b in zip(window, window[1:]))
        guard_ok = all(GUARD <= c <= 127 - GUARD for c in common)
        range_end = any(f in (0, 127) for f in fine)
        lol_next = lol or range_end or (lock and run == 16)
        lock = int(not lol_next and (lock or (len(window) == 8 and changes >= 4 and guard_ok)))
        lol = int(lol_next)
        for _ in range(4 if gear else 1):
            if q:
                fine[pointer] = min(fine[pointer] + 1, 127)
                pointer = (pointer + 1) % 6
            else:
                pointer = (pointer - 1) % 6
                fine[pointer] = max(fine[pointer] - 1, 0)
        last = q
        history.append(q)
        changed = int(fine != (states[-1][0] if states else list(fines)))
        states.append((list(fine), lock, lol, changed))
    return states


def expected_word(fine, lock, lol, ld, coarse=COARSE, pd_trim=PD_TRIM):
    word = 0
    for k in range(6):
        word |= (fine[k] | coarse << 7) << (11 * k)
    word |= 0b0000001 << 66
    word |= 0b1000000 << 73
    word |= pd_trim << 80
    word |= lock << 86 | lol << 87 | ld << 88
    return word


def edge(n):
    return 1e-9 + n * PERIOD


# clk is high in the first quarter after an edge and clk_phase in the second and third, as div4 drives them

def high_phase(n):
    return round((edge(n) + QUARTER / 2) * 1e9)


def load_phase(n):
    return round((edge(n) + 2 * QUARTER) * 1e9)


def last_quarter(n):
    return round((edge(n) + 3.5 * QUARTER) * 1e9)


def deck(decisions):
    # rst_n rises between edges 2 and 3, edges 3 and 4 load the presets and
    # edge 5 takes the first decision
    q_points = [(0.0, 0.0)]
    for n, q in enumerate(decisions):
        t = edge(FIRST + n) - PERIOD / 2
        q_points += [(t, q_points[-1][1]), (t + 100e-12, VDD if q else 0.0)]
    pwl = " ".join(f"{t:.4e} {v:g}" for t, v in q_points)
    out_nets = cosim_ports.outputs()
    analog = [n[:-2] + "_a" for n in out_nets]
    stop = edge(FIRST + len(decisions)) + PERIOD / 2 + 1e-9
    lines = [
        "kawa_cosim bit order and tracking",
        f".param vdd={VDD}",
        f"vclk clk 0 pulse(0 {VDD} 1n 100p 100p {QUARTER - 100e-12:.4e} {PERIOD:.4e})",
        f"vphase phase 0 pulse(0 {VDD} {1e-9 + QUARTER + 200e-12:.4e} 100p 100p {2 * QUARTER - 100e-12:.4e} "
        f"{PERIOD:.4e})",
        f"vrst rst 0 pwl(0 0 {RELEASE:.4e} 0 {RELEASE + 100e-12:.4e} {VDD})",
        f"vq q 0 pwl({pwl})",
        cosim_ports.adc_bridge_model(),
        cosim_ports.dac_bridge_model(),
        cosim_ports.model_line(),
        *cosim_ports.adc_bridge_lines(["clk", "q", "rst", "phase"], ["clk_d", "q_d", "rst_d", "phase_d"]),
        cosim_ports.element_line("alogic", cosim_ports.inputs(clk="clk_d", q="q_d", rst="rst_d", phase="phase_d"),
                                 out_nets),
        *cosim_ports.dac_bridge_lines(out_nets, analog),
        *[f"r_{a} {a} 0 1meg" for a in analog],
        ".options interp",
        ".control",
        f"tran 1n {stop:.4e} 0 50p",
        f"wrdata dout.txt {' '.join(analog)}",
        "quit",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def read_words(path):
    """dout word at each 1 ns point, the top bit from the first column."""
    words = {}
    for row in path.read_text().split("\n"):
        fields = row.split()
        if not fields:
            continue
        values = [float(v) for v in fields[1::2]]
        assert len(values) == cosim_ports.OUTPUT_WIDTH
        word = 0
        for v in values:
            word = word << 1 | (v > VDD / 2)
        words[round(float(fields[0]) * 1e9)] = word
    return words


def run_deck(text, folder):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice not found")
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    (folder / "deck.cir").write_text(text)
    return subprocess.run(["ngspice", "-b", "deck.cir"], cwd=folder, capture_output=True,
                          text=True, timeout=50)


@pytest.fixture(scope="module")
def library():
    if shutil.which("make") is None:
        pytest.fail("make not found")
    build = subprocess.run(["make", "-f", str(ROOT / "rtl" / "cosim.mk"), "cosim"], cwd=ROOT,
                           capture_output=True, text=True, timeout=300)
    assert build.returncode == 0, build.stdout + build.stderr
    assert cosim_ports.LIBRARY.exists()
    return cosim_ports.LIBRARY


def test_codes_and_bit_order(library):
    fines = [COMMON + t for t in TRIMS]
    folder = RUN / "track"
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "dout.txt").unlink(missing_ok=True)
    (folder / "preset.hex").write_text(hex_words(fines, TRIMS))
    result = run_deck(deck(DECISIONS), folder)
    assert result.returncode == 0, result.stdout + result.stderr
    words = read_words(folder / "dout.txt")

    # the presets load on both synchroniser edges, so ld is high after each
    sample = load_phase(FIRST - 1)
    assert words[sample] == expected_word(fines, 0, 0, 1), f"presets: {words[sample]:023x}"

    # ld follows clk_phase after an edge that changed a code and is low in the quarters around each edge
    states = reference(DECISIONS, fines)
    for n, (fine, lock, lol, changed) in enumerate(states):
        high = words[high_phase(FIRST + n)]
        load = words[load_phase(FIRST + n)]
        last = words[last_quarter(FIRST + n)]
        assert high == expected_word(fine, lock, lol, 0), f"decision {n}, clk high: {high:023x}"
        assert load == expected_word(fine, lock, lol, changed), f"decision {n}, clk_phase high: {load:023x}"
        assert last == expected_word(fine, lock, lol, 0), f"decision {n}, last quarter: {last:023x}"
    assert all(changed for *_, changed in states)
    assert states[-1][1] == 1, "the pattern must reach lock"


def test_cold_start_word(library):
    """Preset word 14 at 0: RESET codes, then one coarse step every two edges while q is 1."""
    folder = RUN / "cold"
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "dout.txt").unlink(missing_ok=True)
    (folder / "preset.hex").write_text(hex_words([70] * 6, TRIMS, track=0))
    decisions = [1] * 10
    result = run_deck(deck(decisions), folder)
    assert result.returncode == 0, result.stdout + result.stderr
    words = read_words(folder / "dout.txt")

    guard = [GUARD] * 6
    # edge FIRST leaves RESET, the search decides on every second edge after it
    for n in range(len(decisions)):
        coarse = (n + 1) // 2
        changed = int(n % 2 == 1)
        want = expected_word(guard, 0, 0, changed, coarse=coarse, pd_trim=16)
        got = words[load_phase(FIRST + n)]
        assert got == want, f"edge {FIRST + n}: {got:023x} != {want:023x}"


@pytest.mark.parametrize("content, message", [
    (None, "preset.hex missing or shorter than 15 words"),
    ("09\n32\n33\n", "preset.hex missing or shorter than 15 words"),
    ("".join(f"{w:02x}\n" for w in [9, 50, 51, 48, 53, 46, 55, 3, 0, 1, 254, 3, 252, 5]),
     "preset.hex missing or shorter than 15 words"),
])
def test_preset_file_checked(library, content, message):
    folder = RUN / ("missing" if content is None else "short")
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "preset.hex").unlink(missing_ok=True)
    (folder / "dout.txt").unlink(missing_ok=True)
    if content is not None:
        (folder / "preset.hex").write_text(content)
    result = run_deck(deck(DECISIONS[:4]), folder)
    assert result.returncode != 0
    assert message in result.stdout + result.stderr
    assert not (folder / "dout.txt").exists()
