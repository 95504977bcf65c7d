"""Bad input to the grader is refused with exit 2 and a clear message."""
import subprocess
import sys


def run(*args):
    return subprocess.run([sys.executable, "-m", "practicecell.cli", *args],
                          capture_output=True, text=True)


def test_unknown_lab_exits_2():
    p = run("grade", "nolab", "x.py")
    assert p.returncode == 2 and "no lab 'nolab'" in p.stderr


def test_neither_submission_nor_reference_exits_2():
    p = run("grade", "celement")
    assert p.returncode == 2 and "give a submission file or --reference" in p.stderr


def test_missing_submission_file_exits_2(tmp_path):
    p = run("grade", "celement", str(tmp_path / "absent.py"), "--work", str(tmp_path / "w"))
    assert p.returncode == 2 and "no submission file" in p.stdout
