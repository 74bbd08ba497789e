import json

import pytest

from waira import logic_bench

CASES = "tests/cases/logic_results_{}.jsonl"
NAMES = ["prbs31_vf_low", "no_transitions", "slow_eye_jitter"]


def figures(lines):
    return {name: int(value) for name, _, value in (line.partition(" = ") for line in lines) if value}


def test_good_results():
    cases, reset = logic_bench.parse_results(CASES.format("good"), NAMES)
    assert [case["case"] for case in cases] == NAMES
    lines = logic_bench.report(cases, reset)
    assert figures(lines) == {"failures": 1, "cases": 3, "reset_unknowns": 0}
    assert "missed: slow_eye_jitter" in lines
    row = next(line for line in lines if line.startswith("prbs31_vf_low"))
    assert " 2347 " in row and "18.05" in row and "pass" in row


def test_table_order_and_unknowns():
    cases, reset = logic_bench.parse_results(CASES.format("good"), list(reversed(NAMES)))
    assert [case["case"] for case in cases] == list(reversed(NAMES))
    cases, reset = logic_bench.parse_results(CASES.format("unknowns"), ["prbs31_vf_low"])
    assert figures(logic_bench.report(cases, reset)) == {"failures": 0, "cases": 1, "reset_unknowns": 3}


def test_garbled_results_fail():
    with pytest.raises(logic_bench.BenchError):
        logic_bench.parse_results(CASES.format("garbled"), NAMES)


def test_missing_results_fail(tmp_path):
    with pytest.raises(logic_bench.BenchError, match="no results file"):
        logic_bench.parse_results(tmp_path / "results.jsonl", NAMES)


@pytest.mark.parametrize("change", ["missing case", "extra case", "no reset", "bool cycles", "empty reset"])
def test_incomplete_results_fail(tmp_path, change):
    lines = [json.loads(line) for line in open(CASES.format("good"))]
    names = list(NAMES)
    if change == "missing case":
        names.append("twice_rate")
    elif change == "extra case":
        names.remove("no_transitions")
    elif change == "no reset":
        lines = lines[:-1]
    elif change == "bool cycles":
        lines[0]["cycles"] = True
    else:
        lines[-1]["bits"] = 0
    path = tmp_path / "results.jsonl"
    path.write_text("".join(json.dumps(line) + "\n" for line in lines))
    with pytest.raises(logic_bench.BenchError):
        logic_bench.parse_results(path, names)


def test_missing_tools_fail(monkeypatch, tmp_path):
    monkeypatch.setattr(logic_bench.shutil, "which", lambda program: None)
    with pytest.raises(logic_bench.BenchError, match="iverilog"):
        logic_bench.tools()
    assert logic_bench.main(["--out", str(tmp_path)]) == 1


def test_unknown_case_fails(tmp_path):
    assert logic_bench.main(["--out", str(tmp_path), "--case", "no_such_case"]) == 1
    assert "prbs31_vf_low" in logic_bench.case_names()
