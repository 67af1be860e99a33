import ast
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent


def imported_modules(path):
    tree = ast.parse(path.read_text())
    names = set()
    for node in ast.walk(tree):
        if isinstance(node, ast.Import):
            names.update(alias.name for alias in node.names)
        elif isinstance(node, ast.ImportFrom) and node.module:
            names.add(node.module)
            names.update(f"{node.module}.{alias.name}" for alias in node.names)
    return names


def reaches(names, module):
    return any(name == module or name.startswith(module + ".") for name in names)


@pytest.mark.parametrize("path", sorted((ROOT / "model").glob("*.py")), ids=lambda path: path.name)
def test_model_stays_below_the_lane_bench(path):
    assert not reaches(imported_modules(path), "tramline.lane")


def test_lane_deck_imports_neither_model_nor_lane_bench():
    names = imported_modules(ROOT / "tramline" / "lane_deck.py")
    assert not reaches(names, "model") and not reaches(names, "tramline.lane")


def test_import_scan_sees_both_forms(tmp_path):
    source = tmp_path / "sample.py"
    source.write_text("from tramline import lane\nimport model.bench\n")
    names = imported_modules(source)
    assert reaches(names, "tramline.lane") and reaches(names, "model")
    assert not reaches(names, "tramline.lane_deck")
