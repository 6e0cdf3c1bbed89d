"""Run the listed misses: each must still fail on an assertion and stand on signoff/pending."""

import subprocess
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
PENDING = ROOT / "signoff" / "pending"
REPORT = ROOT / "build" / "misses.xml"


def node_id(case) -> str:
    path = case.get("classname", "").replace(".", "/")
    return f"{path}.py::{case.get('name')}"


def pending_tests(text: str) -> set:
    return {line.split()[0][len("test:"):] for line in text.splitlines()
            if line.startswith("test:")}


def verdicts(xml_text: str, listed: set) -> tuple:
    """Lines to print and problems: a listed miss must fail on an assertion, nothing else."""
    lines, problems, seen = [], [], set()
    for case in ElementTree.fromstring(xml_text).iter("testcase"):
        name = node_id(case)
        seen.add(name)
        failure, error, skipped = case.find("failure"), case.find("error"), case.find("skipped")
        if failure is not None and failure.get("message", "").startswith("AssertionError"):
            lines.append(f"miss {name}: {failure.get('message').splitlines()[0][:200]}")
            if name not in listed:
                problems.append(f"{name} fails but has no row test:{name} on signoff/pending")
        elif failure is None and error is None and skipped is None:
            problems.append(f"{name} now passes: take its row off signoff/pending and its "
                            "listed_miss mark off")
        else:
            problems.append(f"{name} did not run to an assertion: "
                            f"{(failure if failure is not None else error if error is not None else skipped).get('message', '')[:300]}")
    for name in sorted(listed - seen):
        problems.append(f"signoff/pending lists test:{name}, which did not run")
    return lines, problems


def main() -> int:
    REPORT.parent.mkdir(parents=True, exist_ok=True)
    REPORT.unlink(missing_ok=True)
    subprocess.run([sys.executable, "-m", "pytest", "-q", "--tb=no", "-p", "no:cacheprovider",
                    "-m", "listed_miss", f"--junitxml={REPORT}", "tests"], cwd=ROOT)
    if not REPORT.is_file():
        print("misses: pytest wrote no report", file=sys.stderr)
        return 1
    lines, problems = verdicts(REPORT.read_text(), pending_tests(PENDING.read_text()))
    for line in lines:
        print(line)
    for problem in problems:
        print(f"misses: {problem}", file=sys.stderr)
    return 1 if problems else 0


if __name__ == "__main__":
    sys.exit(main())
