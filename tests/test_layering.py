import ast

import pytest

from tests.conftest import ROOT

# the kit's floor and the checks read no model; the layout reader reads neither
BELOW_MODEL = ["novwind/kit.py", "novwind/process_spec.py", *sorted(str(path.relative_to(ROOT)) for folder in
               ("novwind/checks", "novwind/layout") for path in (ROOT / folder).glob("*.py"))]


def imports(path):
    tree = ast.parse((ROOT / path).read_text())
    found = set()
    for node in ast.walk(tree):
        if isinstance(node, ast.Import):
            found |= {alias.name for alias in node.names}
        elif isinstance(node, ast.ImportFrom) and node.module:
            found |= {node.module} | {f"{node.module}.{alias.name}" for alias in node.names}
    return found


@pytest.mark.parametrize("path", BELOW_MODEL)
def test_no_arrow_up_to_the_model(path):
    assert not [name for name in imports(path) if name.startswith("novwind.model")]


def test_layout_reader_reads_no_check():
    for path in (ROOT / "novwind/layout").glob("*.py"):
        assert not [name for name in imports(path.relative_to(ROOT)) if name.startswith("novwind.checks")]


def test_the_scan_sees_an_arrow_up(tmp_path):
    case = ROOT / "tests" / "cases" / "layering_arrow_up.py"
    assert "novwind.model.stack" in imports(case.relative_to(ROOT))
