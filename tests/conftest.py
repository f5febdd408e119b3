"""Benches and the model on the import path"""
import os
import pathlib
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT))


@pytest.fixture
def outside_signoff():
    """Run a bench script with no SIGNOFF_ variable in its environment."""
    def run(script):
        environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
        return subprocess.run([sys.executable, str(script)], env=environment, capture_output=True, text=True)
    return run
