# ------------------------------------------------------------------------------
# test_imports.py    module order below the misa-swing command
# ------------------------------------------------------------------------------

import ast
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
PACKAGE = ROOT / "misa_swing"
ENTRY_POINT = "cli.py"


def imports_cli(source):
    """True where the source imports misa_swing.cli in any form."""
    for node in ast.walk(ast.parse(source)):
        if isinstance(node, ast.Import):
            if any(alias.name == "misa_swing.cli" for alias in node.names):
                return True
        elif isinstance(node, ast.ImportFrom):
            if node.module == "misa_swing.cli":
                return True
            if node.module == "misa_swing" and any(alias.name == "cli" for alias in node.names):
                return True
            if node.level and node.module in (None, "cli") and (
                    node.module == "cli" or any(alias.name == "cli" for alias in node.names)):
                return True
    return False


@pytest.mark.parametrize("source, found", [
    ("from misa_swing import aggregate, cli, corners\n", True),
    ("import misa_swing.cli as command\n", True),
    ("from misa_swing.cli import main\n", True),
    ("from . import cli\n", True),
    ("from .cli import commit\n", True),
    ("from misa_swing import client, corners\n", False),
    ("import misa_swing.clip\n", False),
])
def test_import_finder(source, found):
    assert imports_cli(source) is found


def test_only_the_entry_point_imports_cli():
    modules = sorted(PACKAGE.glob("*.py"))
    assert len(modules) > 10 and PACKAGE / ENTRY_POINT in modules
    found = [path.name for path in modules
             if path.name != ENTRY_POINT and imports_cli(path.read_text())]
    assert found == []


@pytest.mark.parametrize("module", ["misa_swing.evaluate", "misa_swing.size"])
def test_module_imports_alone(module):
    check = f"import sys, {module}; sys.exit('misa_swing.cli' in sys.modules)"
    result = subprocess.run([sys.executable, "-c", check], cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
