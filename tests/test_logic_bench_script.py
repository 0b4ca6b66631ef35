import os
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "scripts" / "logic_bench.tcl"
CASE = "synthetic {channel --cursors 1,0.1} mirror=1\n"


@pytest.fixture
def project(tmp_path):
    """A project root whose bench binary is a shell script that a test writes."""
    for name in ("model", ".venv"):
        (tmp_path / name).symlink_to(ROOT / name)
    cases = tmp_path / "tests" / "cases"
    cases.mkdir(parents=True)
    (cases / "make_stream.py").symlink_to(ROOT / "tests" / "cases" / "make_stream.py")
    (cases / "corners").symlink_to(ROOT / "tests" / "cases" / "corners")
    (cases / "logic_cases.txt").write_text(CASE)
    (tmp_path / "build" / "logic").mkdir(parents=True)
    return tmp_path


def fake_bench(project, body):
    path = project / "build" / "logic" / "Vlogic_bench"
    path.write_text("#!/bin/sh\n" + body + "\n")
    path.chmod(0o755)


def run(project):
    environment = {name: value for name, value in os.environ.items() if name != "SIGNOFF_DIR"}
    return subprocess.run(["tclsh", str(SCRIPT)], cwd=project, env=environment, capture_output=True, text=True,
                          timeout=120)


def test_counts_are_passed_on(project):
    fake_bench(project, 'echo "case synthetic FAILED"; echo "  FAIL synthetic: one"; echo "  FAIL synthetic: two"; '
                        'echo "  FAIL synthetic: three"; echo "cases = 1"; echo "failures = 3"')
    result = run(project)
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines()[-3:] == ["cases = 1", "failures = 3", "listed_misses = 0"]
    assert result.stdout.count("failures = ") == 1
    cases = (project / "build" / "logic_bench-run" / "cases.txt").read_text()
    assert cases.startswith("synthetic stream=") and cases.rstrip().endswith("mirror=1")
    assert "symbols=" in cases and "expectations=" in cases


def test_missing_binary_fails(project):
    result = run(project)
    assert result.returncode == 1 and "no bench binary" in result.stderr


@pytest.mark.parametrize("body, message", [
    ('echo "cases = 1"', "no 'failures = N'"),
    ('echo "failures = 0"', "no 'cases = N'"),
    ('echo "cases = 2"; echo "failures = 0"', "ran 2 of 1 cases"),
    ('echo "cases = 1"; echo "failures = 1"', "0 FAIL lines"),
    ('echo "cases = 1"; echo "failures = 0"; exit 2', "binary failed"),
    ('kill -SEGV $$', "binary failed"),
])
def test_bad_bench_output_fails(project, body, message):
    fake_bench(project, body)
    result = run(project)
    assert result.returncode == 1 and message in result.stderr


@pytest.mark.parametrize("line", ["lonely\n", "twice {idle}\ntwice {idle}\n", "odd {nostream}\n", "open {idle\n"])
def test_bad_case_file_fails(project, line):
    fake_bench(project, 'echo "cases = 1"; echo "failures = 0"')
    (project / "tests" / "cases" / "logic_cases.txt").write_text(line)
    assert run(project).returncode == 1


def test_named_cases_only(project):
    fake_bench(project, 'echo "cases = 1"; echo "failures = 0"')
    (project / "tests" / "cases" / "logic_cases.txt").write_text(CASE + "idle {idle} live=1\n")
    environment = {name: value for name, value in os.environ.items() if name != "SIGNOFF_DIR"}
    result = subprocess.run(["tclsh", str(SCRIPT), "idle"], cwd=project, env=environment, capture_output=True,
                            text=True, timeout=120)
    assert result.returncode == 0, result.stderr
    assert (project / "build" / "logic_bench-run" / "cases.txt").read_text().startswith("idle stream=")


def test_unknown_case_name_fails(project):
    fake_bench(project, 'echo "cases = 1"; echo "failures = 0"')
    environment = {name: value for name, value in os.environ.items() if name != "SIGNOFF_DIR"}
    result = subprocess.run(["tclsh", str(SCRIPT), "absent"], cwd=project, env=environment, capture_output=True,
                            text=True, timeout=120)
    assert result.returncode == 1 and "no case absent" in result.stderr


# LISTED MISSES

TWO_CASES = CASE + "idle {idle} live=1\n"
LISTING = "listed idle {The idle case is a known miss for this test.}\n"


def two_case_bench(project, idle_lines, idle_outcome):
    body = ['echo "case synthetic (train)"', 'echo "  FAIL synthetic: a threshold"', 'echo "case synthetic FAILED"',
            'echo "case idle (train)"']
    body += [f'echo "  FAIL idle: {what}"' for what in idle_lines]
    body += [f'echo "case idle {idle_outcome}"', 'echo "cases = 2"', f'echo "failures = {1 + len(idle_lines)}"']
    fake_bench(project, "; ".join(body))


def test_listed_miss_does_not_count_in_failures(project):
    two_case_bench(project, ["a level", "the RUN window"], "FAILED")
    (project / "tests" / "cases" / "logic_cases.txt").write_text(TWO_CASES + LISTING)
    result = run(project)
    assert result.returncode == 0, result.stderr
    assert "  FAIL idle: a level" in result.stdout and "  FAIL idle: the RUN window" in result.stdout
    assert "listed miss idle, 2 failed checks: The idle case is a known miss for this test." in result.stdout
    assert result.stdout.splitlines()[-3:] == ["cases = 2", "failures = 1", "listed_misses = 1"]
    cases = (project / "build" / "logic_bench-run" / "cases.txt").read_text().splitlines()
    assert [line.split()[0] for line in cases] == ["synthetic", "idle"]


def test_listed_case_that_passes_stays_listed(project):
    two_case_bench(project, [], "passed")
    (project / "tests" / "cases" / "logic_cases.txt").write_text(TWO_CASES + LISTING)
    result = run(project)
    assert result.returncode == 0, result.stderr
    assert "case idle passed" in result.stdout and "listed case idle passed" in result.stdout
    assert result.stdout.splitlines()[-3:] == ["cases = 2", "failures = 1", "listed_misses = 0"]


def test_listed_case_that_could_not_run_is_a_failure(project):
    two_case_bench(project, ["could not run: neither RUN nor FAIL within 66096 words", "a level"], "FAILED")
    (project / "tests" / "cases" / "logic_cases.txt").write_text(TWO_CASES + LISTING)
    result = run(project)
    assert result.returncode == 0, result.stderr
    assert "listed case idle could not run" in result.stdout
    assert result.stdout.splitlines()[-3:] == ["cases = 2", "failures = 3", "listed_misses = 0"]


def test_listed_case_without_outcome_fails(project):
    fake_bench(project, 'echo "case synthetic passed"; echo "case idle (train)"; echo "cases = 2"; '
                        'echo "failures = 0"')
    (project / "tests" / "cases" / "logic_cases.txt").write_text(TWO_CASES + LISTING)
    result = run(project)
    assert result.returncode == 1 and "printed no outcome" in result.stderr


@pytest.mark.parametrize("listing, message", [
    ("listed idle\n", "garbled listing"),
    ("listed idle {}\n", "garbled listing"),
    ("listed idle {first} {second}\n", "garbled listing"),
    ("listed absent {No such case.}\n", "is no case"),
    (LISTING + LISTING, "listed as a miss twice"),
    ("listed idle {open\n", "garbled case line"),
])
def test_garbled_listing_fails(project, listing, message):
    two_case_bench(project, [], "passed")
    (project / "tests" / "cases" / "logic_cases.txt").write_text(TWO_CASES + listing)
    result = run(project)
    assert result.returncode == 1 and message in result.stderr
