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
    fake_bench(project, 'echo "case synthetic passed"; echo "cases = 1"; echo "failures = 3"')
    result = run(project)
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines()[-2:] == ["cases = 1", "failures = 3"]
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
