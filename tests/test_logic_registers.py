import math
import pathlib
import shutil
import subprocess

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
RTL = ROOT / "rtl"

CTRL, RATIO, MON_AMP, STATUS = 0x00, 0x04, 0x08, 0x0C
REFUSED = 1 << 19
ENABLE, SPREAD_EN, MASH_DITHER = 1, 2, 4
ONE = 1 << 20
SPREAD_DEPTH = ONE // 8

pytestmark = pytest.mark.skipif(shutil.which("iverilog") is None, reason="needs Icarus")


# REFERENCE
# Every divider value that the word can give, from the modulator's swing and the spread's depth
def divider_values(word, spread):
    whole, fraction = word >> 20, word % ONE
    if not spread and fraction == 0:
        return {whole}
    lowest = (word - (SPREAD_DEPTH if spread else 0)) // ONE
    return set(range(lowest - 3, whole + 5))


def ratio_legal(word, spread):
    return all(16 <= value <= 31 for value in divider_values(word, spread))


def dither_ends():
    """Lowest and highest dither of the monitor in 1/256 LSB, from its 12-bit LFSR slice."""
    return (0 * 1497 >> 10) - 2995, (4095 * 1497 >> 10) - 2995


def amplitude_legal(tones):
    low, high = dither_ends()
    peak = 256 * sum(tones)
    top = 32 + math.floor((peak + high + 128) / 256)
    bottom = 32 + math.floor((-peak + low + 128) / 256)
    return 1 <= bottom and top <= 62


def word_of(ratio):
    return round(ratio * ONE)


def amplitude_word(tones):
    return tones[0] | tones[1] << 8 | tones[2] << 16


# ICARUS
TOP = """
`timescale 1ns/1ps
module top;
  logic pclk = 0, presetn = 1, psel = 0, penable = 0, pwrite = 0;
  logic [7:0] paddr = 0;
  logic [31:0] pwdata = 0, prdata;
  logic pready, enable, spread_en, mash_dither, icp_override_en, band_override_en, monitor_toggle;
  logic [2:0] icp_override;
  logic [4:0] band_override, ratio_int;
  logic [19:0] ratio_frac;
  logic [23:0] mon_amp;

  hydex_regs regs (
    .pclk(pclk), .presetn(presetn), .psel(psel), .penable(penable), .pwrite(pwrite), .paddr(paddr),
    .pwdata(pwdata), .prdata(prdata), .pready(pready), .enable(enable), .spread_en(spread_en),
    .mash_dither(mash_dither), .icp_override_en(icp_override_en), .icp_override(icp_override),
    .band_override_en(band_override_en), .band_override(band_override), .ratio_int(ratio_int),
    .ratio_frac(ratio_frac), .mon_amp(mon_amp), .monitor_toggle(monitor_toggle),
    .lock(1'b0), .lock_lost(1'b0), .ref_lost(1'b0), .cal_fail(1'b0), .monitor_done(1'b0),
    .monitor_rail(1'b0), .band(5'd0), .icp(3'd0), .trim(5'd0),
    .mon_i0(32'd0), .mon_q0(32'd0), .mon_i1(32'd0), .mon_q1(32'd0), .mon_i2(32'd0), .mon_q2(32'd0)
  );

  always #10 pclk = ~pclk;

  task automatic write(logic [7:0] address, logic [31:0] data);
    @(posedge pclk);
    psel <= 1; pwrite <= 1; paddr <= address; pwdata <= data; penable <= 0;
    @(posedge pclk);
    penable <= 1;
    @(posedge pclk);
    psel <= 0; penable <= 0; pwrite <= 0;
  endtask

  task automatic read(logic [7:0] address);
    @(posedge pclk);
    psel <= 1; pwrite <= 0; paddr <= address; penable <= 0;
    @(posedge pclk);
    penable <= 1;
    @(posedge pclk);
    psel <= 0; penable <= 0;
    $display("READ %0d %0d", address, prdata);
  endtask

  initial begin
    #1 presetn = 0;
    #25 presetn = 1;
STEPS
    $display("END");
    $finish;
  end
endmodule
"""


def run(tmp_path, steps):
    """Values read back, in order, for a list of ("write" or "read", address, data) steps."""
    lines = [f"    {kind}(8'd{address}, 32'd{data});" if kind == "write" else f"    read(8'd{address});"
             for kind, address, data in steps]
    bench = tmp_path / "top.sv"
    bench.write_text(TOP.replace("STEPS", "\n".join(lines)))
    image = tmp_path / "top.vvp"
    subprocess.run(["iverilog", "-g2012", "-s", "top", "-o", str(image), str(bench),
                    str(RTL / "hydex_regs.sv"), str(RTL / "hydex_sync.sv")], check=True)
    out = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, check=True).stdout
    return read_values(out, sum(kind == "read" for kind, _, _ in steps))


def read_values(text, expected):
    values = []
    lines = text.splitlines()
    if "END" not in lines:
        raise ValueError("the simulation did not finish")
    for line in lines[:lines.index("END")]:
        words = line.split()
        if not words or words[0] != "READ":
            continue
        if len(words) != 3 or not words[1].isdigit() or not words[2].isdigit():
            raise ValueError(f"unreadable line {line!r}")
        values.append((int(words[1]), int(words[2])))
    if len(values) != expected:
        raise ValueError(f"{len(values)} reads printed, {expected} expected")
    return values


# REFERENCE CHECKS

def test_reference_sets_match_the_stated_rule():
    # with the spread: 19.125 to 28 less one LSB. Without: 19 to 28 less one LSB, or 16 to 31 whole
    assert ratio_legal(word_of(19.125), True) and not ratio_legal(word_of(19.125) - 1, True)
    assert ratio_legal(word_of(28) - 1, True) and not ratio_legal(word_of(28), True)
    assert ratio_legal(word_of(19), False) and ratio_legal(word_of(31), False)
    assert not ratio_legal(word_of(19), True) and not ratio_legal(word_of(18.99), False)
    assert ratio_legal(word_of(16), False) and not ratio_legal(word_of(15), False)
    assert ratio_legal(word_of(19) + 1, False) and not ratio_legal(word_of(28) + 1, False)
    assert dither_ends() == (-2995, 2991)
    assert amplitude_legal((18, 0, 0)) and not amplitude_legal((0, 0, 19))
    assert amplitude_legal((7, 3, 2)) and not amplitude_legal((14, 3, 2))


def test_reader_refuses_garbled_or_short_output():
    with pytest.raises(ValueError):
        read_values("READ 4 12\n", 1)
    with pytest.raises(ValueError):
        read_values("READ 4 x\nEND\n", 1)
    with pytest.raises(ValueError):
        read_values("READ 4 12\nEND\n", 2)
    assert read_values("READ 4 12\nREAD 12 0\nEND\n", 2) == [(4, 12), (12, 0)]


# LOGIC

RATIOS = [0, 15, 16, 18.99, 19, 19 + 1 / ONE, 19.125 - 1 / ONE, 19.125, 20, 25, 27.99,
          28 - 1 / ONE, 28, 31, 31 + (ONE - 1) / ONE]


@pytest.mark.parametrize("spread", [False, True])
def test_ratio_writes_follow_the_divider_range(tmp_path, spread):
    control = ENABLE | MASH_DITHER | (SPREAD_EN if spread else 0)
    steps = [("write", CTRL, control)]
    expected = []
    kept = word_of(25)
    for ratio in RATIOS:
        word = word_of(ratio)
        steps += [("write", RATIO, word), ("read", STATUS, 0), ("read", RATIO, 0), ("write", STATUS, REFUSED)]
        legal = ratio_legal(word, spread)
        kept = word if legal else kept
        expected.append((ratio, not legal, kept))
    values = run(tmp_path, steps)
    for (ratio, refused, kept), status, readback in zip(expected, values[0::2], values[1::2]):
        assert bool(status[1] & REFUSED) == refused, ratio
        assert readback[1] == kept, ratio


def test_spread_refused_at_a_ratio_that_it_would_wrap(tmp_path):
    steps = [("write", CTRL, ENABLE), ("write", RATIO, word_of(19)),
             ("write", CTRL, ENABLE | SPREAD_EN | MASH_DITHER), ("read", CTRL, 0), ("read", STATUS, 0),
             ("read", STATUS, 0), ("write", STATUS, 0), ("read", STATUS, 0),
             ("write", STATUS, REFUSED), ("read", STATUS, 0),
             ("write", RATIO, word_of(19.125)), ("write", CTRL, ENABLE | SPREAD_EN), ("read", CTRL, 0),
             ("read", STATUS, 0)]
    values = [value for _, value in run(tmp_path, steps)]
    # spread_en kept at 0, the other fields written, and the flag held by reads and by writing 0
    assert values[0] == ENABLE | MASH_DITHER
    assert values[1] & REFUSED and values[2] & REFUSED and values[3] & REFUSED
    assert not values[4] & REFUSED
    assert values[5] == ENABLE | SPREAD_EN and not values[6] & REFUSED


AMPLITUDES = [(7, 3, 2), (18, 0, 0), (0, 18, 0), (0, 0, 18), (6, 6, 6), (19, 0, 0), (0, 0, 19),
              (7, 6, 6), (13, 3, 2), (14, 3, 2), (255, 255, 255), (0, 0, 0)]


def test_amplitude_writes_keep_the_code_off_its_ends(tmp_path):
    steps = []
    expected = []
    kept = amplitude_word((7, 3, 2))
    for tones in AMPLITUDES:
        steps += [("write", MON_AMP, amplitude_word(tones)), ("read", STATUS, 0), ("read", MON_AMP, 0),
                  ("write", STATUS, REFUSED)]
        legal = amplitude_legal(tones)
        kept = amplitude_word(tones) if legal else kept
        expected.append((tones, not legal, kept))
    values = run(tmp_path, steps)
    assert [refused for _, refused, _ in expected].count(True) == 5
    for (tones, refused, kept), status, readback in zip(expected, values[0::2], values[1::2]):
        assert bool(status[1] & REFUSED) == refused, tones
        assert readback[1] == kept, tones
