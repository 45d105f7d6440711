import ast

from conftest import ROOT

# Flow order of the stages, shared modules first
STAGES = ["havic.errors", "havic.paths", "havic.compiler", "havic.blocks", "havic.checks", "havic.rules",
          "havic.sizing", "havic.cli", "havic.__main__"]


def module_name(path):
    parts = path.relative_to(ROOT).with_suffix("").parts
    return ".".join(parts[:-1] if parts[-1] == "__init__" else parts)


def stage(module):
    return max(n for n, name in enumerate(STAGES)
               if module == name or module.startswith(name + "."))


def imports():
    """Each module of havic with the havic modules it imports."""
    found = {}
    for path in (ROOT / "havic").rglob("*.py"):
        names = set()
        for node in ast.walk(ast.parse(path.read_text())):
            if isinstance(node, ast.ImportFrom) and node.module:
                names.add(node.module)
                names.update(f"{node.module}.{alias.name}" for alias in node.names)
            elif isinstance(node, ast.Import):
                names.update(alias.name for alias in node.names)
        found[module_name(path)] = names
    return {module: {name for name in names if name in found} for module, names in found.items()}


def test_every_module_has_a_stage():
    for module in imports():
        if module != "havic":
            stage(module)


def test_no_import_runs_up_the_flow():
    upward = [(module, name) for module, names in imports().items() if module != "havic"
              for name in names if name != "havic" and stage(name) > stage(module)]
    assert upward == []


def test_imports_form_no_circle():
    graph = imports()
    done, path = set(), []

    def visit(module):
        assert module not in path, " -> ".join(path + [module])
        if module in done:
            return
        path.append(module)
        for name in graph[module]:
            visit(name)
        path.pop()
        done.add(module)

    for module in graph:
        visit(module)
