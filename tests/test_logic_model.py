import importlib.util
import pathlib
import shutil
import subprocess

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
MODEL = ROOT / "model"
TYPICAL = ROOT / "tests" / "cases" / "logic_tt.txt"

pytestmark = pytest.mark.skipif(shutil.which("iverilog") is None, reason="needs Icarus")


def load_runner():
    spec = importlib.util.spec_from_file_location("logic_run", ROOT / "benches" / "logic" / "run.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def simulate(tmp_path, top, files, parameters=TYPICAL):
    bench = tmp_path / "bench.sv"
    bench.write_text("`timescale 1ns/1fs\n" + top)
    sources = [MODEL / "hydex_param_pkg.sv"] + [MODEL / f for f in files] + [bench]
    image = tmp_path / "bench.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(image)] + [str(s) for s in sources], check=True)
    arguments = ["vvp", "-n", str(image)] + ([f"+params={parameters}"] if parameters else [])
    return subprocess.run(arguments, capture_output=True, text=True, check=True).stdout


def values(text, key):
    return [float(line.split()[1]) for line in text.splitlines() if line.startswith(key + " ")]


def parameter(name, path=TYPICAL):
    return load_runner().read_parameters(path)[name]


# PARAMETER FILE

DLINE_TOP = """
module top;
  logic in = 0, out; logic [5:0] code = 0;
  hydex_dline_model dline (.in(in), .code(code), .out(out));
  initial begin #1 $display("errors %0d", hydex_param_pkg::errors); $finish; end
endmodule
"""


def test_missing_parameter_is_an_error(tmp_path):
    broken = tmp_path / "broken.txt"
    broken.write_text("".join(line + "\n" for line in TYPICAL.read_text().splitlines()
                              if not line.startswith("dline_lsb_ps")))
    text = simulate(tmp_path, DLINE_TOP, ["hydex_dline_model.sv"], broken)
    assert "parameter dline_lsb_ps missing" in text
    assert values(text, "errors") == [1]


def test_garbled_line_is_an_error(tmp_path):
    broken = tmp_path / "broken.txt"
    broken.write_text(TYPICAL.read_text() + "dline_extra\n")
    text = simulate(tmp_path, DLINE_TOP, ["hydex_dline_model.sv"], broken)
    assert "does not read as 'name value'" in text
    assert values(text, "errors")[0] >= 1


def test_no_parameter_file_is_an_error(tmp_path):
    text = simulate(tmp_path, DLINE_TOP, ["hydex_dline_model.sv"], None)
    assert "no +params=FILE given" in text
    assert values(text, "errors")[0] >= 1


# DELAY LINE

def test_delay_line_follows_code(tmp_path):
    top = """
module top;
  logic in = 0, out; logic [5:0] code;
  real t_in;
  hydex_dline_model dline (.in(in), .code(code), .out(out));
  always @(posedge out) $display("delay %0.6f", ($realtime - t_in) * 1.0e3);
  initial begin
    code = 0;  #10 in = 1; t_in = $realtime; #4 in = 0; #4;
    code = 63; #10 in = 1; t_in = $realtime; #4 in = 0; #4;
    code = 1;  #10 in = 1; t_in = $realtime; #4 in = 0; #4;
    $finish;
  end
endmodule
"""
    text = simulate(tmp_path, top, ["hydex_dline_model.sv"])
    d0, d63, d1 = values(text, "delay")
    lsb = parameter("dline_lsb_ps")
    assert d0 == pytest.approx(parameter("dline_delay0_ps"), abs=0.01)
    assert d63 - d0 == pytest.approx(63 * lsb, abs=0.01)
    assert d1 - d0 > 0.5 * lsb


# SAMPLER

SAMPLER_TOP = """
module top;
  logic clk = 0, dp = 0; logic [4:0] trim; logic q, qb; int ones;
  hydex_sampler_model sampler (.clk(clk), .dp(dp), .trim(trim), .q(q), .qb(qb));
  task automatic run(int t, real lead_ps);
    trim = t; ones = 0;
    repeat (200) begin
      if (lead_ps > 0) begin #(4.0 - lead_ps * 1.0e-3) dp = 1; #(lead_ps * 1.0e-3) clk = 1; end
      else begin #4.0 clk = 1; #(-lead_ps * 1.0e-3) dp = 1; end
      #2 dp = 0; #2 clk = 0; #0.5 ones += q;
    end
    $display("ones %0d", ones);
  endtask
  initial begin
    run(16, 20.0); run(16, -20.0); run(16, OFFSET - 3.0); run(16, OFFSET + 3.0);
    run(20, OFFSET + 3.0); run(12, OFFSET - 3.0);
    $finish;
  end
endmodule
"""


def test_sampler_sign_offset_and_trim(tmp_path):
    offset = parameter("sampler_offset_ps")
    step = parameter("sampler_trim_ps")
    assert step == pytest.approx(1.5)
    text = simulate(tmp_path, SAMPLER_TOP.replace("OFFSET", f"{offset:.3f}"), ["hydex_sampler_model.sv"])
    early, late, short, past, delayed, advanced = values(text, "ones")
    assert early == 200 and late == 0
    assert short < 20 and past > 180
    # four steps delay fb by 6 ps, so a 3 ps lead past the offset reads 0, and the other way 1
    assert delayed < 20 and advanced > 180


# PHASE DETECTOR

def test_wide_flag_threshold_both_sides(tmp_path):
    # The flag is read 1.5 ns after each ref edge. A DN pulse ends at the ref edge and is
    # flagged at once, an UP pulse starts there and is flagged at the next edge.
    top = """
module top;
  logic r = 0, f = 0, up, dn, wide;
  hydex_pfd_model pfd (.ref_clk(r), .fb(f), .up(up), .dn(dn), .wide(wide));
  task automatic cycle(real fb_late_ns);
    fork
      begin #8 r = 1; #1.5 $display("wide %0d", wide); #2.5 r = 0; end
      begin #(8 + fb_late_ns) f = 1; #4 f = 0; end
    join
    #4;
  endtask
  initial begin
    cycle(0.0); cycle(2.5); cycle(0.0); cycle(1.4); cycle(0.0); cycle(-2.5); cycle(0.0); cycle(-1.4); cycle(0.0);
    $finish;
  end
endmodule
"""
    text = simulate(tmp_path, top, ["hydex_pfd_model.sv"])
    flags = values(text, "wide")
    assert [flags[2], flags[4], flags[5], flags[7]] == [1, 0, 1, 0]
    assert flags[6] == 0 and flags[8] == 0


# DIVIDER

def test_divider_period_and_restart(tmp_path):
    top = """
module top;
  real f; logic [3:0] p = 9; logic rst = 1, fb; real t_release, t_last;
  hydex_div_model div (.freq_hz(f), .p(p), .rst(rst), .fb(fb));
  initial begin f = 3.125e9; #10 rst = 0; t_release = $realtime; end
  always @(posedge fb) begin
    if (t_last == 0.0) $display("first %0.6f", $realtime - t_release);
    else $display("period %0.6f", $realtime - t_last);
    t_last = $realtime;
    p = 0;
  end
  initial begin t_last = 0.0; #40 $finish; end
endmodule
"""
    text = simulate(tmp_path, top, ["hydex_div_model.sv"])
    first = values(text, "first")[0]
    periods = values(text, "period")
    assert first == pytest.approx(25 / 3.125 + parameter("div_latency_ns"), abs=1e-4)
    # the word changed after the first edge divides the period after the next one
    assert periods[0] == pytest.approx(25 / 3.125, abs=1e-4)
    assert periods[1] == pytest.approx(16 / 3.125, abs=1e-4)


def test_divider_restart_drops_pulse_on_its_way(tmp_path):
    top = """
module top;
  real f; logic [3:0] p = 9; logic rst = 1, fb; int edges = 0;
  hydex_div_model div (.freq_hz(f), .p(p), .rst(rst), .fb(fb));
  always @(posedge fb) edges++;
  initial begin
    f = 3.125e9; #10 rst = 0;
    #(8.0 + 0.3) rst = 1;
    #2 $display("edges %0d fb %0d", edges, fb);
    $finish;
  end
endmodule
"""
    assert parameter("div_latency_ns") > 0.3
    text = simulate(tmp_path, top, ["hydex_div_model.sv"])
    assert values(text, "edges") == [0]


# FILTER

def test_filter_keeps_charge_and_presets(tmp_path):
    top = """
module top;
  real i = 0.0, g = 0.0, v = 0.6, vcp, vctrl; logic preset = 0;
  hydex_lf_model lf (.current_a(i), .charge_c(0.0), .preset_s(g), .tap_v(v), .preset(preset), .vcp(vcp), .vctrl(vctrl));
  initial begin
    #10 i = 75.0e-6; #(1.0e3 / 75.0) i = 0.0;
    #20000 $display("charged %0.9f", lf.node_v(2));
    preset = 1; g = 1.0 / 1500.0;
    #1000 $display("preset %0.9f", lf.node_v(2));
    $finish;
  end
endmodule
"""
    text = simulate(tmp_path, top, ["hydex_lf_model.sv"])
    total_pf = parameter("lf_c1_pf") + parameter("lf_c2_pf") + parameter("lf_c3_pf")
    assert values(text, "charged")[0] == pytest.approx(1.0 / total_pf, rel=2e-3)
    assert values(text, "preset")[0] == pytest.approx(0.6, abs=2e-3)


# OSCILLATOR

def test_vco_table_and_slope(tmp_path):
    top = """
module top;
  real v; logic [4:0] band = 16; logic en = 0; real f;
  hydex_vco_model vco (.vctrl(v), .band(band), .en(en), .freq_hz(f));
  initial begin
    v = 0.6; #1 $display("off %0.1f", f);
    en = 1; #1000 $display("table %0.1f", f);
    v = 0.65; #1 $display("half %0.1f", f);
    band = 17; #1 $display("next %0.1f", f);
    $finish;
  end
endmodule
"""
    text = simulate(tmp_path, top, ["hydex_vco_model.sv"])
    at_06 = parameter("vco_ghz_16_5") * 1e9
    at_07 = parameter("vco_ghz_16_6") * 1e9
    assert values(text, "off") == [0.0]
    assert values(text, "table")[0] == pytest.approx(at_06, rel=1e-9)
    assert values(text, "half")[0] == pytest.approx((at_06 + at_07) / 2, rel=1e-9)
    assert values(text, "next")[0] > values(text, "half")[0] + 10e6


# RUNNER

def test_runner_reads_right_bands():
    runner = load_runner()
    assert runner.right_bands(runner.read_parameters(TYPICAL)) == (16, 16)
    low = runner.right_bands(runner.read_parameters(ROOT / "tests" / "cases" / "logic_low_gain.txt"))
    high = runner.right_bands(runner.read_parameters(ROOT / "tests" / "cases" / "logic_high_gain.txt"))
    assert low[0] > 16 and high[1] < 16
    assert runner.right_bands(runner.read_parameters(ROOT / "tests" / "cases" / "logic_out_of_range.txt")) == (-1, -1)


def test_runner_refuses_garbled_set(tmp_path):
    runner = load_runner()
    broken = tmp_path / "broken.txt"
    broken.write_text("vdd 1.2 extra\n")
    with pytest.raises(ValueError):
        runner.read_parameters(broken)
    with pytest.raises(FileNotFoundError):
        runner.read_parameters(tmp_path / "missing.txt")


def test_runner_reads_logs():
    runner = load_runner()
    good = "PASS 1.0 us: a\nFAIL 2.0 us: b\nRESULT case slip checks 2 failed 1\n"
    assert runner.read_log(good, "slip") == (2, 1, ["2.0 us: b"], None)
    assert runner.read_log(good, "spread")[3] == "no result line"
    assert runner.read_log(good.replace("failed 1", "failed 0"), "slip")[3] is not None
    assert runner.read_log("PASS 1.0 us: a\n", "slip")[3] == "no result line"
    assert runner.read_log(good + "MODEL ERROR: parameter x missing\n", "slip")[3] == "MODEL ERROR"
    assert runner.read_log(good + good, "slip")[3] == "no result line"
