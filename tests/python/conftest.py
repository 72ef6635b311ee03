import importlib.util
import pathlib
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[2]


@pytest.fixture
def root():
    return ROOT


def load_case(name, path):
    spec = importlib.util.spec_from_file_location(name, ROOT / path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def check_runner(script):
    def run(*arguments):
        return subprocess.run([sys.executable, str(ROOT / script), *map(str, arguments)],
                              capture_output=True, text=True, timeout=120)
    return run


def lines(result):
    return result.stdout.splitlines()
