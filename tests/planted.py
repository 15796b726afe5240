"""Copies of the measurement code with a planted slip."""
import importlib
import importlib.util
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SLIPS = ROOT / "tests" / "cases" / "slips"


def planted_copy(tmp_path, slip):
    """The measurement code and post scripts copied under tmp_path, with one slip patched in."""
    tree = tmp_path / f"planted_{slip}"
    shutil.copytree(ROOT / "ringadc", tree / "ringadc",
                    ignore=shutil.ignore_patterns("__pycache__"))
    (tree / "benches").mkdir()
    for script in (ROOT / "benches").glob("*_post.py"):
        shutil.copy(script, tree / "benches" / script.name)

    # Apply exactly, with no fuzz, so a stale patch fails instead of landing elsewhere
    patch = SLIPS / f"{slip}.patch"
    print(f"$ patch -p1 --fuzz=0 -d {tree} -i {patch}", flush=True)
    result = subprocess.run(["patch", "-p1", "--fuzz=0", "--no-backup-if-mismatch", "-d", tree,
                             "-i", patch], stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                            text=True, timeout=30)
    print(result.stdout, end="", flush=True)
    assert result.returncode == 0, f"{patch.name} no longer applies:\n{result.stdout}"
    return tree


def load(tree, name):
    """One module of the ringadc package found under tree, imported as a package of its own."""
    if tree == ROOT:
        return importlib.import_module(f"ringadc.{name}")
    alias = f"ringadc_{tree.name}_{abs(hash(str(tree)))}"
    if alias not in sys.modules:
        spec = importlib.util.spec_from_file_location(
            alias, tree / "ringadc" / "__init__.py",
            submodule_search_locations=[str(tree / "ringadc")])
        package = importlib.util.module_from_spec(spec)
        sys.modules[alias] = package
        spec.loader.exec_module(package)
    return importlib.import_module(f"{alias}.{name}")


def assert_fails(check, *args):
    """Run a check that passes on the product and require it to fail on a planted copy."""
    try:
        check(*args)
    except (AssertionError, ValueError) as error:
        first_line = str(error).split("\n")[0][:200]
        print(f"caught as planned: {type(error).__name__}: {first_line}", flush=True)
        return
    pytest.fail("the check passed on the planted slip")
