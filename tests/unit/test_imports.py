import ast
import sys
from pathlib import Path

PACKAGE = Path(__file__).resolve().parents[2] / "gapel"


def imports_of(path):
    """The gapel modules that a module imports, late imports in functions included."""
    names = set()
    for node in ast.walk(ast.parse(path.read_text())):
        if isinstance(node, ast.ImportFrom):
            if node.level == 1 and node.module:
                names.add(node.module.split(".")[0])
            elif node.level == 1:
                names.update(alias.name for alias in node.names)
            elif node.module == "gapel":
                names.update(alias.name for alias in node.names)
            elif node.module and node.module.startswith("gapel."):
                names.add(node.module.split(".")[1])
        elif isinstance(node, ast.Import):
            names.update(alias.name.split(".")[1] for alias in node.names if alias.name.startswith("gapel."))
    return names


def graph():
    return {path.stem: imports_of(path) for path in sorted(PACKAGE.glob("*.py"))}


def test_reader_sees_every_form_of_import(tmp_path):
    path = tmp_path / "sample.py"
    path.write_text("from . import flow\nfrom .flow import run_corner\nfrom gapel import qa\n"
                    "import gapel.stored\n\ndef late():\n    from . import report\n")
    assert imports_of(path) == {"flow", "qa", "stored", "report"}


def test_only_the_command_imports_the_flow():
    importers = sorted(name for name, imported in graph().items() if "flow" in imported)
    assert importers == ["cli"]


def test_modules_import_each_other_in_no_cycle():
    modules = graph()
    state = {}

    def visit(name, trail):
        if state.get(name) == "done":
            return
        assert state.get(name) != "open", "import cycle: " + " -> ".join(trail + [name])
        state[name] = "open"
        for imported in sorted(modules.get(name, ())):
            if imported in modules:
                visit(imported, trail + [name])
        state[name] = "done"

    for name in modules:
        visit(name, [])


def test_cycle_is_seen(tmp_path, monkeypatch):
    (tmp_path / "first.py").write_text("from . import second\n")
    (tmp_path / "second.py").write_text("from . import first\n")
    monkeypatch.setattr(sys.modules[__name__], "PACKAGE", tmp_path)
    try:
        test_modules_import_each_other_in_no_cycle()
    except AssertionError as error:
        assert "first -> second -> first" in str(error)
    else:
        raise AssertionError("a cycle of two modules was not seen")


def changes_of_process_state(path):
    """Lines that change the working folder or the environment, which every thread shares."""
    found = []
    for node in ast.walk(ast.parse(path.read_text())):
        if isinstance(node, ast.Call) and isinstance(node.func, ast.Attribute):
            owner = node.func.value
            if isinstance(owner, ast.Name) and owner.id == "os" and node.func.attr in ("chdir", "putenv", "unsetenv"):
                found.append(node.lineno)
            if (isinstance(owner, ast.Attribute) and owner.attr == "environ"
                    and node.func.attr in ("update", "pop", "setdefault", "clear")):
                found.append(node.lineno)
        if isinstance(node, (ast.Assign, ast.Delete)):
            targets = node.targets
        elif isinstance(node, (ast.AugAssign, ast.AnnAssign)):
            targets = [node.target]
        else:
            targets = []
        for target in targets:
            if (isinstance(target, ast.Subscript) and isinstance(target.value, ast.Attribute)
                    and target.value.attr == "environ"):
                found.append(node.lineno)
    return found


def test_no_module_changes_the_working_folder_or_the_environment():
    found = {path.name: lines for path in sorted(PACKAGE.glob("*.py")) if (lines := changes_of_process_state(path))}
    assert found == {}


def test_changes_of_process_state_are_seen(tmp_path):
    path = tmp_path / "sample.py"
    path.write_text("import os\nos.chdir('x')\nos.environ['A'] = '1'\nos.environ.update(B='2')\n"
                    "del os.environ['A']\nenvironment = dict(os.environ, C='3')\n")
    assert sorted(changes_of_process_state(path)) == [2, 3, 4, 5]
