from misses import pending_tests, verdicts

NAME = "tests/test_ageing.py::test_fall_holds"


def report(body: str) -> str:
    return ('<testsuites><testsuite><testcase classname="tests.test_ageing" name="test_fall_holds">'
            f"{body}</testcase></testsuite></testsuites>")


def test_listed_failure_is_a_miss():
    lines, problems = verdicts(report('<failure message="AssertionError: 0.0027"/>'), {NAME})
    assert problems == [] and lines == [f"miss {NAME}: AssertionError: 0.0027"]


def test_pass_error_and_skip_fail():
    for body in ("", '<error message="RuntimeError: no ngspice"/>', '<skipped message="no"/>',
                 '<failure message="KeyError: vdd"/>'):
        _, problems = verdicts(report(body), {NAME})
        assert len(problems) == 1, body


def test_rows_and_tests_must_match():
    _, problems = verdicts(report('<failure message="AssertionError: x"/>'), set())
    assert "has no row" in problems[0]
    _, problems = verdicts("<testsuites/>", {NAME})
    assert "did not run" in problems[0]


def test_pending_rows():
    text = f"test:{NAME}   fails: 0.275 %\nscope:hci   next release\n"
    assert pending_tests(text) == {NAME}
