import json
import math
import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import logic  # noqa: E402

BENCH_LOG = """model: offset -3.47 ps, DTC LSB 1.130 ps
case cold start N4: N=4 offset -3.5 ps speed 1.00: search ends 449 band 12
FAIL cold start N4: OTW within two codes of the offset (calibration)
FAIL step two: error under 1.05 ps after step two
case band step up: band 3 to 4, steps 1
FAIL band step up: frequency kept within -0.5 to +1 % across the step
FAIL offset -45 ps N7: locked and calibrated within 20 us (calibration)
checks = 554
calibration_failures = 2
failures = 4
logic_bench end
"""

RESET_LOG = """samples = 16081
reset_unknowns = 3
logic_reset end
"""


# TESTBENCH OUTPUT
def test_good_bench_output():
    failures, calibration, failed = logic.bench_figures(BENCH_LOG)
    assert failures == 4
    assert calibration == 2
    assert failed == ["FAIL cold start N4: OTW within two codes of the offset (calibration)",
                      "FAIL step two: error under 1.05 ps after step two",
                      "FAIL band step up: frequency kept within -0.5 to +1 % across the step",
                      "FAIL offset -45 ps N7: locked and calibrated within 20 us (calibration)"]


def test_good_reset_output():
    assert logic.reset_figures(RESET_LOG) == 3


def test_passing_bench_output():
    text = (BENCH_LOG.replace("FAIL", "case").replace("\nfailures = 4", "\nfailures = 0")
            .replace("calibration_failures = 2", "calibration_failures = 0"))
    assert logic.bench_figures(text) == (0, 0, [])


def test_calibration_count_is_the_tagged_lines():
    # Only the two lines that end in the tag count, whichever case they come from
    text = BENCH_LOG.replace("two codes of the offset (calibration)", "two codes of the offset")
    text = text.replace("calibration_failures = 2", "calibration_failures = 1")
    assert logic.bench_figures(text)[:2] == (4, 1)


@pytest.mark.parametrize("old, new", [
    ("\nfailures = 4", "\nfailures = four"),
    ("\nfailures = 4", "\nfailures = -4"),
    ("\nfailures = 4", "\nfailures = 4.0"),
    ("\nfailures = 4", "\nfailures =4 x"),
    ("checks = 554", "checks = "),
    ("calibration_failures = 2", "calibration_failures = two"),
    ("calibration_failures = 2", "calibration_failures = 2.5"),
    ("calibration_failures = 2", "calibration_failures = -2"),
])
def test_garbled_bench_line(old, new):
    with pytest.raises(logic.BenchError):
        logic.bench_figures(BENCH_LOG.replace(old, new))


@pytest.mark.parametrize("line", ["\nfailures = 4", "checks = 554\n", "logic_bench end\n",
                                  "calibration_failures = 2\n"])
def test_missing_bench_line(line):
    with pytest.raises(logic.BenchError):
        logic.bench_figures(BENCH_LOG.replace(line, ""))


def test_repeated_figure_fails():
    with pytest.raises(logic.BenchError):
        logic.bench_figures(BENCH_LOG.replace("\nfailures = 4\n", "\nfailures = 4\nfailures = 0\n"))
    with pytest.raises(logic.BenchError):
        logic.bench_figures(BENCH_LOG.replace("calibration_failures = 2\n",
                                              "calibration_failures = 2\ncalibration_failures = 2\n"))


@pytest.mark.parametrize("count", ["3", "5", "0"])
def test_fail_lines_must_match_the_count(count):
    with pytest.raises(logic.BenchError):
        logic.bench_figures(BENCH_LOG.replace("\nfailures = 4", f"\nfailures = {count}"))


@pytest.mark.parametrize("count", ["1", "3", "0", "4"])
def test_calibration_lines_must_match_the_count(count):
    with pytest.raises(logic.BenchError):
        logic.bench_figures(BENCH_LOG.replace("calibration_failures = 2", f"calibration_failures = {count}"))


def test_no_checks_fails():
    with pytest.raises(logic.BenchError):
        logic.bench_figures(BENCH_LOG.replace("checks = 554", "checks = 0"))


@pytest.mark.parametrize("old, new", [
    ("reset_unknowns = 3\n", ""),
    ("logic_reset end\n", ""),
    ("reset_unknowns = 3", "reset_unknowns = x"),
    ("samples = 16081", "samples = 0"),
])
def test_bad_reset_output(old, new):
    with pytest.raises(logic.BenchError):
        logic.reset_figures(RESET_LOG.replace(old, new))


# MODEL PARAMETERS
def parameter_file(tmp_path, **changes):
    params = {
        "corner": "tt",
        "band_low_mhz": [800.0 - 20 * band for band in range(32)],
        "band_high_mhz": [1000.0 - 25 * band for band in range(32)],
        "offset_ps": 3.47,
        "t_mux_inj_ps": 112.8,
        "t_mux_osc_ps": 121.7,
        "dtc_lsb_ps": 1.13,
    }
    params.update(changes)
    path = tmp_path / "params.json"
    path.write_text(json.dumps(params))
    return path


def test_parameters_written_for_the_model(tmp_path):
    lines = logic.model_parameters(parameter_file(tmp_path)).splitlines()
    values = dict(line.split() for line in lines)
    assert len(lines) == 68
    assert float(values["band_low_mhz_0"]) == 800.0
    assert float(values["band_high_mhz_31"]) == 225.0
    assert float(values["offset_ps"]) == 3.47
    assert float(values["dtc_lsb_ps"]) == 1.13


@pytest.mark.parametrize("changes", [
    {"offset_ps": None},
    {"dtc_lsb_ps": "1.1"},
    {"band_low_mhz": [800.0] * 31},
    {"band_high_mhz": [1000.0] * 31 + [float("nan")]},
    {"band_high_mhz": [700.0] * 32},
])
def test_bad_parameters_fail(tmp_path, changes):
    with pytest.raises(logic.BenchError):
        logic.model_parameters(parameter_file(tmp_path, **changes))


def test_missing_key_fails(tmp_path):
    path = parameter_file(tmp_path)
    params = json.loads(path.read_text())
    del params["t_mux_inj_ps"]
    path.write_text(json.dumps(params))
    with pytest.raises(logic.BenchError):
        logic.model_parameters(path)


def test_missing_file_fails(tmp_path):
    with pytest.raises(logic.BenchError):
        logic.model_parameters(tmp_path / "none.json")


def test_committed_parameters_read():
    assert logic.model_parameters(logic.PARAMETERS).count("\n") == 68


# BENCH NOISE
def bench_constant(text, name):
    match = re.search(rf"localparam real\s+{name}\s*=\s*(\d+(?:\.\d+)?);", text)
    if match is None:
        raise ValueError(f"no real localparam {name} with a value")
    return float(match.group(1))


def test_bench_noise_is_the_budget_figure():
    text = logic.TESTBENCH[1].read_text()
    detector = bench_constant(text, "PD_NOISE_PS")
    ring = bench_constant(text, "RING_JITTER_PS")
    # The noise budget's detector_total_sigma_ps at tt holds the ring over N = 7 periods
    assert math.hypot(detector, math.sqrt(7) * ring) == pytest.approx(2.5766, abs=1e-4)
    # A post-gate sample's ring runs 2N periods, about 1.4 times the injected cycle's noise
    assert math.hypot(detector, math.sqrt(14) * ring) == pytest.approx(3.594, abs=2e-3)
    assert detector < ring * math.sqrt(7)


@pytest.mark.parametrize("text", ["localparam real PD_NOISE_PS = ;", "localparam real RING_JITTER_PS = 0.3;", ""])
def test_bench_constant_reader_rejects_a_missing_value(text):
    with pytest.raises(ValueError):
        bench_constant(text, "PD_NOISE_PS")


# RESET TEST ON A STAND-IN
def reset_test_output(tmp_path, define):
    sources = [str(path) for path in logic.TESTBENCH] + [str(ROOT / "tests" / "cases" / "logic_reset_stub.sv")]
    defines = [f"-D{define}"] if define else []
    subprocess.run(["iverilog", "-g2012", "-o", str(tmp_path / "reset"), "-s", "logic_reset"] + defines + sources,
                   check=True)
    return subprocess.run(["vvp", "-n", str(tmp_path / "reset")], check=True, capture_output=True, text=True).stdout


def test_reset_test_passes_known_outputs(tmp_path):
    assert logic.reset_figures(reset_test_output(tmp_path, None)) == 0


def test_reset_test_counts_an_unknown_output(tmp_path):
    output = reset_test_output(tmp_path, "UNKNOWN_DBT")
    # dbt is unknown for one clock in 256, twice in each of the 20 runs of 400 clocks, sampled on both edges
    assert logic.reset_figures(output) == 80
    assert "unknown dbt" in output


# LOOP MODEL KNOWN ANSWERS
# Every band runs 600 MHz at code 0 and 800 MHz at code 1023, so code 767 gives 750 MHz. The DTC LSB is
# 1 ps and the injection path 100 ps.
def model_check_output(tmp_path):
    params = {"band_low_mhz": [600.0] * 32, "band_high_mhz": [800.0] * 32,
              "offset_ps": 0.0, "t_mux_inj_ps": 100.0, "t_mux_osc_ps": 100.0, "dtc_lsb_ps": 1.0}
    (tmp_path / "params.json").write_text(json.dumps(params))
    (tmp_path / "params.txt").write_text(logic.model_parameters(tmp_path / "params.json"))
    sources = [str(logic.TESTBENCH[0]), str(ROOT / "tests" / "cases" / "loop_model_check.sv")]
    subprocess.run(["iverilog", "-g2012", "-o", str(tmp_path / "check"), "-s", "loop_model_check"] + sources,
                   check=True)
    output = subprocess.run(["vvp", "-n", str(tmp_path / "check"), f"+params={tmp_path / 'params.txt'}"],
                            check=True, capture_output=True, text=True).stdout
    assert "loop_model_check end" in output
    return {name: float(value) for name, value in
            (line.split(" = ") for line in output.splitlines() if " = " in line)}


def test_loop_model_known_answers(tmp_path):
    figures = model_check_output(tmp_path)
    # Free run: 750 MHz / 4 over 1 us
    assert abs(figures["free_tc"] - 187.5) <= 1
    assert figures["free_error_ps"] == 0.0
    # Injection holds TC at the reference rate; a fast ring makes a long replaced cycle and reads early
    assert figures["fast_tc"] == 100 and figures["slow_tc"] == 100
    assert figures["fast_error_ps"] == pytest.approx(10000 - 7e6 / 707, abs=0.01)
    assert figures["slow_error_ps"] == pytest.approx(10000 - 7e6 / 693, abs=0.01)
    assert figures["fast_early"] == 100 and figures["slow_early"] == 0
    # A positive offset reads late until the reference-side DTC delays the sample past it
    assert figures["offset_error_ps"] == pytest.approx(0.0, abs=0.01)
    assert figures["offset_early"] == 0 and figures["trimmed_early"] == 100


# ARM LATCH KNOWN ANSWERS
# At N = 7 on the same parameters. The window opens at the OUT falling edge of the last count, half a
# ring period ahead of the own edge, and OUT waits for the first reference edge after that. A ring 3 %
# slow makes its own edge 417 ps late and every reference replaces it early. A ring 6 % fast makes its
# own edge 566 ps early and OUT waits for the reference, 1.420 ring periods. At 8 % fast the wait is
# 741 ps, 1.560 ring periods, a lost edge in every window. At 10 % slow the own edge is 1111 ps late, the
# window opens 317 ps after the reference and OUT waits for the next one: 7 edges in 20 ns, and an OUT
# period of 20 ns less six ring periods, 6.6 ring periods.
LATCH_CHECK = """
`timescale 1ns/1fs
module latch_check;
  logic clk, reference, tc, pd_q, sel, gate, cnt_rstb;
  logic idle_reference, idle_tc, idle_pd_q, idle_sel;
  logic [4:0] band;
  logic [9:0] dac;
  logic [6:0] dtc_ref, dtc_osc;
  logic [2:0] n;
  integer tc_start, replaced_start, early;

  assign clk = ~reference;
  loop_model model (.*);
  loop_model idle (.clk, .band, .dac, .dtc_ref, .dtc_osc, .gate, .n, .cnt_rstb, .reference(idle_reference),
                   .tc(idle_tc), .pd_q(idle_pd_q), .sel(idle_sel));

  task automatic measure(input string name, input real mhz);
    model.pinned_mhz = mhz;
    repeat (30) @(posedge clk);
    tc_start = model.tc_edges;
    replaced_start = model.replacements;
    model.lost_edges = 0;
    model.longest_period = 0.0;
    model.error_sum = 0.0;
    model.error_count = 0;
    early = 0;
    repeat (100) begin
      @(posedge clk);
      early = early + pd_q;
    end
    $display("%s_tc = %0d", name, model.tc_edges - tc_start);
    $display("%s_replaced = %0d", name, model.replacements - replaced_start);
    $display("%s_early = %0d", name, early);
    $display("%s_error_ps = %0.3f", name, model.error_count > 0 ? model.error_sum / model.error_count : 0.0);
    $display("%s_lost = %0d", name, model.lost_edges);
    $display("%s_longest = %0.4f", name, model.longest_period);
  endtask

  initial begin
    string parameters;
    void'($value$plusargs("params=%s", parameters));
    model.read_parameters(parameters);
    model.clear_case();
    model.pinned_mhz = 672.0;
    band = 5'd0;
    dac = 10'd767;
    dtc_ref = 7'd0;
    dtc_osc = 7'd0;
    gate = 1'b1;
    n = 3'd7;
    cnt_rstb = 1'b0;
    model.restart_request = 1'b1;
    repeat (3) @(posedge clk);
    cnt_rstb = 1'b1;
    repeat (10) @(posedge clk);
    gate = 1'b0;
    repeat (100) @(posedge clk);
    measure("slow", 672.0);
    measure("fast", 742.0);
    measure("lost", 756.0);
    measure("beyond", 630.0);

    // OUT edges 1, 1.4 and 1.6 ring periods apart on a model that never runs
    idle.period = 1.0;
    idle.out_seen = 1'b0;
    idle.lost_edges = 0;
    idle.longest_period = 0.0;
    idle.count_edge();
    #1.0 idle.count_edge();
    #1.4 idle.count_edge();
    #1.6 idle.count_edge();
    $display("counted_lost = %0d", idle.lost_edges);
    $display("counted_longest = %0.4f", idle.longest_period);
    $display("latch_check end");
    $finish;
  end
endmodule
"""


def latch_check_output(tmp_path):
    params = {"band_low_mhz": [600.0] * 32, "band_high_mhz": [800.0] * 32,
              "offset_ps": 0.0, "t_mux_inj_ps": 100.0, "t_mux_osc_ps": 100.0, "dtc_lsb_ps": 1.0}
    (tmp_path / "params.json").write_text(json.dumps(params))
    (tmp_path / "params.txt").write_text(logic.model_parameters(tmp_path / "params.json"))
    (tmp_path / "latch_check.sv").write_text(LATCH_CHECK)
    sources = [str(logic.TESTBENCH[0]), str(tmp_path / "latch_check.sv")]
    subprocess.run(["iverilog", "-g2012", "-o", str(tmp_path / "check"), "-s", "latch_check"] + sources,
                   check=True)
    output = subprocess.run(["vvp", "-n", str(tmp_path / "check"), f"+params={tmp_path / 'params.txt'}"],
                            check=True, capture_output=True, text=True).stdout
    assert "latch_check end" in output
    return {name: float(value) for name, value in
            (line.split(" = ") for line in output.splitlines() if " = " in line)}


def test_arm_latch_known_answers(tmp_path):
    figures = latch_check_output(tmp_path)
    # 3 % slow: every reference replaces the late own edge, a short replaced cycle, read late
    assert figures["slow_replaced"] == 100 and figures["slow_tc"] == 100 and figures["slow_early"] == 0
    assert figures["slow_error_ps"] == pytest.approx(10000 - 7e6 / 672, abs=0.01)
    assert figures["slow_lost"] == 0 and figures["slow_longest"] == pytest.approx(1.0, abs=1e-4)
    # 6 % fast: OUT waits for every reference, a long replaced cycle, read early, no edge lost
    assert figures["fast_replaced"] == 100 and figures["fast_tc"] == 100 and figures["fast_early"] == 100
    assert figures["fast_error_ps"] == pytest.approx(10000 - 7e6 / 742, abs=0.01)
    assert figures["fast_lost"] == 0
    assert figures["fast_longest"] == pytest.approx(1 + (10 - 7e3 / 742) * 0.742, abs=1e-3)
    # 8 % fast: the wait passes 1.5 ring periods in every window
    assert figures["lost_replaced"] == 100 and figures["lost_tc"] == 100
    assert figures["lost_lost"] == 100
    assert figures["lost_longest"] == pytest.approx(1 + (10 - 7e3 / 756) * 0.756, abs=1e-3)
    # 10 % slow: every other reference is missed and OUT waits for the next
    assert figures["beyond_replaced"] == 50 and figures["beyond_tc"] == 50 and figures["beyond_lost"] == 50
    assert figures["beyond_longest"] == pytest.approx(20 * 0.630 - 6, abs=1e-3)


# POST-GATE JITTER KNOWN ANSWERS
# A ring pinned at 699 MHz, N = 7, 1 ps of jitter a ring period and no detector noise, gated one cycle in
# four. An injected window's own edge has run 7 periods (sd sqrt(7) ps) and a post-gate window's 14 (sd
# sqrt(14) ps), with twice the period error, 2 x (10000 - 7e6/699) ps.
JITTER_CHECK = """
`timescale 1ns/1fs
module jitter_check;
  logic clk, reference, tc, pd_q, sel, gate, cnt_rstb;
  logic [4:0] band;
  logic [9:0] dac;
  logic [6:0] dtc_ref, dtc_osc;
  logic [2:0] n;
  integer seen, count [0:1];
  real sum [0:1], square [0:1];

  assign clk = ~reference;
  loop_model model (.*);

  always @(posedge clk) begin
    #1;
    if (model.replacements != seen) begin
      seen = model.replacements;
      count[model.error_post_gate] = count[model.error_post_gate] + 1;
      sum[model.error_post_gate] = sum[model.error_post_gate] + model.error_ps;
      square[model.error_post_gate] = square[model.error_post_gate] + model.error_ps * model.error_ps;
    end
  end

  task automatic report(input string name, input integer kind);
    $display("%s_count = %0d", name, count[kind]);
    $display("%s_mean = %0.4f", name, sum[kind] / count[kind]);
    $display("%s_sd = %0.4f", name, $sqrt(square[kind] / count[kind] - (sum[kind] / count[kind]) ** 2));
  endtask

  initial begin
    string parameters;
    integer i;
    void'($value$plusargs("params=%s", parameters));
    model.read_parameters(parameters);
    model.clear_case();
    model.pinned_mhz = 699.0;
    model.ring_jitter_ps = 1.0;
    model.seed = 5;
    band = 5'd0;
    dac = 10'd767;
    dtc_ref = 7'd0;
    dtc_osc = 7'd0;
    gate = 1'b1;
    n = 3'd7;
    cnt_rstb = 1'b0;
    model.restart_request = 1'b1;
    repeat (3) @(posedge clk);
    cnt_rstb = 1'b1;
    repeat (10) @(posedge clk);
    gate = 1'b0;
    repeat (50) @(posedge clk);
    seen = model.replacements;
    count = '{0, 0};
    sum = '{0.0, 0.0};
    square = '{0.0, 0.0};
    for (i = 0; i < 8000; i++) begin
      @(negedge clk);
      gate = (i % 4 == 0);
    end
    report("injected", 0);
    report("post_gate", 1);
    $display("jitter_check end");
    $finish;
  end
endmodule
"""


def jitter_check_output(tmp_path):
    params = {"band_low_mhz": [600.0] * 32, "band_high_mhz": [800.0] * 32,
              "offset_ps": 0.0, "t_mux_inj_ps": 100.0, "t_mux_osc_ps": 100.0, "dtc_lsb_ps": 1.0}
    (tmp_path / "params.json").write_text(json.dumps(params))
    (tmp_path / "params.txt").write_text(logic.model_parameters(tmp_path / "params.json"))
    (tmp_path / "jitter_check.sv").write_text(JITTER_CHECK)
    sources = [str(logic.TESTBENCH[0]), str(tmp_path / "jitter_check.sv")]
    subprocess.run(["iverilog", "-g2012", "-o", str(tmp_path / "check"), "-s", "jitter_check"] + sources,
                   check=True)
    output = subprocess.run(["vvp", "-n", str(tmp_path / "check"), f"+params={tmp_path / 'params.txt'}"],
                            check=True, capture_output=True, text=True).stdout
    assert "jitter_check end" in output
    return {name: float(value) for name, value in
            (line.split(" = ") for line in output.splitlines() if " = " in line)}


def test_post_gate_jitter_known_answers(tmp_path):
    figures = jitter_check_output(tmp_path)
    error = 10000 - 7e6 / 699
    assert abs(figures["injected_count"] - 4000) <= 1 and abs(figures["post_gate_count"] - 2000) <= 1
    assert figures["injected_mean"] == pytest.approx(error, abs=0.15)
    assert figures["post_gate_mean"] == pytest.approx(2 * error, abs=0.25)
    assert figures["injected_sd"] == pytest.approx(math.sqrt(7), rel=0.04)
    assert figures["post_gate_sd"] == pytest.approx(math.sqrt(14), rel=0.05)


def test_lost_edge_count_known_answer(tmp_path):
    figures = latch_check_output(tmp_path)
    assert figures["counted_lost"] == 1
    assert figures["counted_longest"] == pytest.approx(1.6, abs=1e-6)
