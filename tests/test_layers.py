import ast
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
BELOW_THE_LANE = sorted([*(ROOT / "tramline").glob("*.py"), *(ROOT / "model").glob("*.py")])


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


@pytest.mark.parametrize("path", BELOW_THE_LANE, ids=lambda path: f"{path.parent.name}/{path.name}")
def test_tramline_and_model_stay_below_the_lane_bench(path):
    assert not reaches(imported_modules(path), "lane")


def test_lane_deck_does_not_import_the_model():
    assert not reaches(imported_modules(ROOT / "tramline" / "lane_deck.py"), "model")


def test_the_lane_bench_is_a_package_of_its_own():
    assert (ROOT / "lane" / "__main__.py").is_file()
    assert not (ROOT / "tramline" / "lane.py").exists()


def test_import_scan_sees_both_forms(tmp_path):
    source = tmp_path / "sample.py"
    source.write_text("from lane import bench\nimport model.bench\nfrom tramline import lane_deck\n")
    names = imported_modules(source)
    assert reaches(names, "lane") and reaches(names, "model")
    assert not reaches(names, "tramline.lane")
    assert reaches(names, "tramline.lane_deck")


def test_import_scan_does_not_take_a_prefix_for_the_package(tmp_path):
    source = tmp_path / "sample.py"
    source.write_text("import lane_deck\nfrom tramline.lane_deck import simulate\n")
    assert not reaches(imported_modules(source), "lane")
    source.write_text("import lane.bench as bench\n")
    assert reaches(imported_modules(source), "lane")
