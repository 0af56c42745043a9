import sys
from pathlib import Path

import pytest

sys.path.append(str(Path(__file__).parents[1] / "bench"))
import seq  # noqa: E402


def bench_log(failed=None, cycles=18075, resets=61, total=None, drop=None):
    failed = failed or {}
    lines = ["FAIL current_path at 1663.701 ns, slot 4 edge 5, released 0: driver off 00010"]
    for name in seq.RULES:
        if name != drop:
            lines.append(f"RULE {name} checked 1000 failed {failed.get(name, 0)}")
    lines.append(f"CYCLES {cycles} RESETS {resets}")
    lines.append(f"FAILURES {sum(failed.values()) if total is None else total}")
    return "\n".join(lines) + "\n"


def test_failures_are_the_sum_of_the_rules():
    failures, rules = seq.parse_bench(bench_log({"current_path": 46, "samp_before_preset": 2}))
    assert failures == 48
    assert rules["current_path"] == (1000, 46)
    assert rules["model_sel"] == (1000, 0)


def test_clean_run_gives_zero():
    assert seq.parse_bench(bench_log())[0] == 0


def test_missing_rule_fails():
    with pytest.raises(seq.BenchError, match="samp_before_preset"):
        seq.parse_bench(bench_log(drop="samp_before_preset"))


def test_total_that_disagrees_with_the_rules_fails():
    with pytest.raises(seq.BenchError):
        seq.parse_bench(bench_log({"cal_count": 3}, total=2))


def test_rule_never_checked_fails():
    text = bench_log().replace("RULE preset_cal checked 1000", "RULE preset_cal checked 0")
    with pytest.raises(seq.BenchError, match="never checked"):
        seq.parse_bench(text)


def test_run_shorter_than_three_refreshes_fails():
    with pytest.raises(seq.BenchError, match="too short"):
        seq.parse_bench(bench_log(cycles=3 * 17 * 16 - 1))


def test_truncated_log_fails():
    text = bench_log()
    with pytest.raises(seq.BenchError, match="FAILURES"):
        seq.parse_bench(text[:text.index("FAILURES")])


def test_repeated_summary_fails():
    with pytest.raises(seq.BenchError):
        seq.parse_bench(bench_log() + "FAILURES 0\n")


def test_garbled_count_fails():
    with pytest.raises(seq.BenchError):
        seq.parse_bench(bench_log().replace("FAILURES 0", "FAILURES x"))


def test_reset_count_is_read():
    assert seq.parse_reset("UNKNOWN 34 bits at 12.400 ns\nSAMPLES 1173\nUNKNOWN_BITS 768\n") == 768
    assert seq.parse_reset("SAMPLES 1173\nUNKNOWN_BITS 0\n") == 0


@pytest.mark.parametrize("text", ["UNKNOWN_BITS 0\n", "SAMPLES 0\nUNKNOWN_BITS 0\n",
                                  "SAMPLES 1173\n", ""])
def test_reset_log_without_samples_or_count_fails(text):
    with pytest.raises(seq.BenchError):
        seq.parse_reset(text)


def test_lint_warnings_are_counted():
    text = ("%Warning-WIDTH: rtl/steer_seq.sv:60:1: Operator ASSIGN expects 4 bits\n"
            "   60 | count <= 1;\n"
            "%Warning-UNUSED: rtl/steer_seq.sv:40:1: Signal is not used\n"
            "%Error: Exiting due to 2 warning(s)\n")
    assert seq.parse_lint(text, 1) == 3
    assert seq.parse_lint("- V e r i l a t i o n   R e p o r t\n", 0) == 0


def test_lint_that_fails_silently_fails():
    with pytest.raises(seq.BenchError):
        seq.parse_lint("", 1)


def test_missing_simulator_fails(monkeypatch):
    monkeypatch.setattr(seq.shutil, "which", lambda tool: None if tool == "vvp" else tool)
    with pytest.raises(seq.BenchError, match="vvp"):
        seq.main()


def test_source_that_does_not_compile_fails(tmp_path):
    source = tmp_path / "broken.sv"
    source.write_text("module broken; initial begin $finish end endmodule\n")
    with pytest.raises(seq.BenchError, match="compile"):
        seq.simulate("broken", [source], tmp_path)


def test_simulation_that_does_not_finish_fails(tmp_path):
    source = tmp_path / "unfinished.sv"
    source.write_text("module unfinished; initial $display(\"FAILURES 0\"); endmodule\n")
    with pytest.raises(seq.BenchError, match="end"):
        seq.simulate("unfinished", [source], tmp_path)
