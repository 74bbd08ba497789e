import pytest

from waira import fd_r1

LOG = """Transient timepoints = 36000
up_{case} = {up}
dn_{case} = {dn}
net_{case} = {net}
up_at = 3.0125000000e-08
dn_at = 2.1000000000e-08
dn_at = 1.2500000000e-08
"""


def write_case(folder, case, up, dn, net, status="0", log=None):
    run = folder / case
    run.mkdir(parents=True)
    (run / "exit").write_text(f"{status}\n")
    text = LOG.format(case=case, up=f"{up:.10e}", dn=f"{dn:.10e}", net=f"{net:.10e}") if log is None else log
    (run / f"{case}.log").write_text(text)
    (run / "figures.txt").write_text(f"{case}: 301 CPU-s\nup_{case} = {up}\n")


# case names

def test_matrix_holds_every_offset_pattern_and_both_lock_cases():
    assert len(fd_r1.CASES) == 20
    assert {fd_r1.parameters(case) for case in fd_r1.CASES[:-2]} == {
        (offset, pattern) for offset in (1, -1, 10, -10, 100, -100) for pattern in ("prbs31", "1010", "1100")}
    assert fd_r1.parameters("lock_m02_1010") == (0, "1010")
    assert fd_r1.parameters("m100m_1100") == (-100, "1100")


@pytest.mark.parametrize("case", ["p2m_1010", "p1m_0101", "lock_1010", "p1m"])
def test_unknown_case_raises(case):
    with pytest.raises(ValueError):
        fd_r1.parameters(case)


# sign rule

@pytest.mark.parametrize("offset, up, dn, net, passed, reason", [
    (10, 0, 2, -2, True, ""),
    (-10, 2, 0, 2, True, ""),
    (100, 3, 10, -7, True, ""),
    (10, 2, 0, 2, False, "wrong sign"),
    (-1, 5, 7, -2, False, "wrong sign"),
    (1, 4, 4, 0, False, "no net count"),
    (-100, 1, 0, 1, False, "net under 2"),
    (0, 0, 0, 0, True, ""),
    (0, 1, 1, 0, False, "events at lock"),
    (0, 0, 1, -1, False, "events at lock"),
    (1, 0, 2, 2, False, "net 2 is not up - dn"),
])
def test_judge(offset, up, dn, net, passed, reason):
    assert fd_r1.judge(offset, up, dn, net) == (passed, reason)


# logs

def test_read_case_known_log(tmp_path):
    write_case(tmp_path, "p10m_1010", 0, 2, -2)
    result = fd_r1.read_case(tmp_path, "p10m_1010")
    assert (result["up"], result["dn"], result["net"]) == (0, 2, -2)
    assert result["dn_at"] == pytest.approx([12.5e-9, 21e-9])
    assert result["up_at"] == pytest.approx([30.125e-9])
    assert result["cpu_s"] == pytest.approx(301)
    (tmp_path / "p10m_1010" / "figures.txt").unlink()
    assert fd_r1.read_case(tmp_path, "p10m_1010")["cpu_s"] is None


@pytest.mark.parametrize("status, log, words", [
    ("1", None, "exit 1"),
    ("", None, "exit missing"),
    ("0", "", "no value for up_m1m_prbs31, dn_m1m_prbs31, net_m1m_prbs31"),
    ("0", "up_m1m_prbs31 = 2\ndn_m1m_prbs31 = 0\n", "no value for net_m1m_prbs31"),
    ("0", "up_m1m_prbs31 = 2.5\ndn_m1m_prbs31 = 0\nnet_m1m_prbs31 = 2.5\n", "is not a count"),
    ("0", "up_m1m_prbs31 = -1\ndn_m1m_prbs31 = 0\nnet_m1m_prbs31 = -1\n", "is not a count"),
    ("0", "up_m1m_prbs31 = nan\ndn_m1m_prbs31 = 0\nnet_m1m_prbs31 = 2\n", "no value for up_m1m_prbs31"),
])
def test_read_case_bad_run_is_an_error(tmp_path, status, log, words):
    write_case(tmp_path, "m1m_prbs31", 2, 0, 2, status=status, log=log)
    assert words in fd_r1.read_case(tmp_path, "m1m_prbs31")["error"]


def test_read_case_missing_folder_and_log(tmp_path):
    assert fd_r1.read_case(tmp_path, "p1m_1100") == {"error": "not run"}
    write_case(tmp_path, "p1m_1100", 0, 2, -2)
    (tmp_path / "p1m_1100" / "p1m_1100.log").unlink()
    assert fd_r1.read_case(tmp_path, "p1m_1100") == {"error": "no log"}


# table

def test_table_fails_on_one_missing_case(tmp_path, capsys):
    for case in fd_r1.CASES[:-1]:
        offset, _ = fd_r1.parameters(case)
        net = 2 * fd_r1.expected_sign(offset)
        write_case(tmp_path, case, max(net, 0), max(-net, 0), net)
    assert fd_r1.main([str(tmp_path)]) == 1
    text = capsys.readouterr().out
    assert "19 of 20 cases pass" in text
    assert [line.split()[0] for line in text.splitlines() if "FAIL" in line] == ["lock_p02_1100"]
    write_case(tmp_path, "lock_p02_1100", 0, 0, 0)
    assert fd_r1.main([str(tmp_path)]) == 0


def test_table_lists_a_wrong_sign_with_its_event_times(tmp_path):
    write_case(tmp_path, "p1m_1010", 1, 3, -2)
    write_case(tmp_path, "m1m_1010", 1, 3, -2)
    table = fd_r1.rows(tmp_path, ["p1m_1010", "m1m_1010"])
    assert [(row["passed"], row["reason"]) for row in table] == [(True, ""), (False, "wrong sign")]
    text = fd_r1.render(table)
    assert text.splitlines()[1].split() == ["p1m_1010", "+1", "1010", "1", "3", "-2", "-", "pass", "301"]
    assert text.splitlines()[2].split()[:8] == ["m1m_1010", "-1", "1010", "1", "3", "-2", "+", "FAIL"]
    assert "m1m_1010 dn at ns: 12.500 21.000" in text
    assert "p1m_1010 dn at" not in text
