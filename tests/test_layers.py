"""Measurement packages import neither the checks, the views nor the build above them."""

import ast
from pathlib import Path

import pytest

SOURCE = Path(__file__).resolve().parents[1] / "src" / "ubet"
MEASURING = ("timing", "devices")
ABOVE = ("ubet.checks", "ubet.views", "ubet.build")


def imported(text, where):
    """Every module that a source imports, at any depth, with `from ubet import views` read as ubet.views."""
    try:
        tree = ast.parse(text, filename=where)
    except SyntaxError as error:
        raise AssertionError(f"{where}: not Python: {error}") from None
    names = []
    for node in ast.walk(tree):
        if isinstance(node, ast.Import):
            names += [alias.name for alias in node.names]
        elif isinstance(node, ast.ImportFrom):
            if node.level:
                raise AssertionError(f"{where}:{node.lineno}: a relative import, which this test cannot place")
            names += [f"{node.module}.{alias.name}" for alias in node.names]
    return names


def upward(text, where):
    return [name for name in imported(text, where)
            if any(name == layer or name.startswith(layer + ".") for layer in ABOVE)]


def test_measuring_packages_import_nothing_above_them():
    files = [path for package in MEASURING for path in sorted((SOURCE / package).glob("*.py"))]
    assert len(files) > 10
    found = {str(path.relative_to(SOURCE)): upward(path.read_text(), str(path)) for path in files}
    assert {where: names for where, names in found.items() if names} == {}


def test_an_import_inside_a_function_is_found():
    text = "import math\n\ndef write(build):\n    from ubet.views import liberty\n    return liberty\n"
    assert upward(text, "case.py") == ["ubet.views.liberty"]


def test_each_form_of_import_is_found():
    text = "import ubet.checks.disable\nfrom ubet import views\nfrom ubet import build\nfrom ubet.timing import arcs\n"
    assert upward(text, "case.py") == ["ubet.checks.disable", "ubet.views", "ubet.build"]


def test_a_name_that_only_starts_like_a_layer_is_not_found():
    assert upward("import ubet.viewsets\nfrom ubet import checksum\n", "case.py") == []


def test_garbled_source_fails():
    with pytest.raises(AssertionError, match="not Python"):
        upward("def broken(:\n", "case.py")


def test_relative_import_fails():
    with pytest.raises(AssertionError, match="relative import"):
        upward("from ..views import liberty\n", "case.py")
