"""`make` with no goal runs the main job: the whole circuit at tt converting +1 nA and -1 nA."""
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def test_default_goal_is_the_main_job():
    done = subprocess.run(["make", "-n"], cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    assert "signoff sim signoff/litint.toml conv --corner tt" in done.stdout
