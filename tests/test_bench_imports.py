import ast
import os
import tomllib

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CONFIG = os.path.join(ROOT, "signoff", "tally-lock.toml")
# The folders that the benches put on their path
SEARCHED = ("bench", "model")


def bench_scripts(config):
    """{bench: its script, from the root} of every [[bench]] command of a configuration, or of the post script of a
    plain-deck bench."""
    with open(config, "rb") as handle:
        benches = tomllib.load(handle).get("bench", [])
    scripts = {}
    for bench in benches:
        if "deck" in bench and "post" not in bench:
            continue
        line = bench["post"] if "deck" in bench else bench["command"]
        found = [word for word in line.split() if word.endswith(".py")]
        if len(found) != 1:
            raise AssertionError("bench %s: %r names %d scripts" % (bench["name"], line, len(found)))
        scripts[bench["name"]] = os.path.normpath(found[0])
    if not scripts:
        raise AssertionError("%s has no [[bench]] entries" % config)
    return scripts


def imported_names(path):
    """The top-level module of every import in a file, those inside functions too."""
    with open(path) as handle:
        tree = ast.parse(handle.read(), path)
    names = set()
    for node in ast.walk(tree):
        if isinstance(node, ast.Import):
            names.update(alias.name.split(".")[0] for alias in node.names)
        elif isinstance(node, ast.ImportFrom) and node.level == 0 and node.module:
            names.add(node.module.split(".")[0])
    return names


def reached(root, script):
    """Every file, from the root, that a script reaches through its imports in bench/ and model/, itself included."""
    if not os.path.isfile(os.path.join(root, script)):
        raise AssertionError("no script %s" % script)
    seen, queue = set(), [script]
    while queue:
        path = queue.pop()
        if path in seen:
            continue
        seen.add(path)
        for name in imported_names(os.path.join(root, path)):
            queue += [os.path.join(folder, name + ".py") for folder in SEARCHED
                      if os.path.isfile(os.path.join(root, folder, name + ".py"))]
    return seen


def foreign_scripts(root, config):
    """{bench: the other benches' scripts that its own script reaches}, for the benches that reach any."""
    scripts = bench_scripts(config)
    found = {}
    for bench, script in sorted(scripts.items()):
        others = set(scripts.values()) - {script}
        reach = sorted(reached(root, script) & others)
        if reach:
            found[bench] = reach
    return found


def test_no_bench_imports_another():
    assert foreign_scripts(ROOT, CONFIG) == {}


def test_every_bench_script_is_read():
    scripts = bench_scripts(CONFIG)
    assert {"loop", "model", "vco", "lockdet", "pump", "logic", "flow"} <= set(scripts)
    assert scripts["loop"] == os.path.join("bench", "loop.py")
    assert os.path.join("bench", "top.py") in reached(ROOT, scripts["vco"])
    assert scripts["ldostart"] == os.path.join("bench", "ldostart.py")


def project(tmp_path, files, benches):
    """A project under tmp_path with the given files and a configuration of the given (name, command) benches."""
    for path, text in files.items():
        (tmp_path / path).parent.mkdir(parents=True, exist_ok=True)
        (tmp_path / path).write_text(text)
    config = tmp_path / "signoff" / "demo.toml"
    config.parent.mkdir(exist_ok=True)
    config.write_text("".join('[[bench]]\nname = "%s"\ncommand = "%s"\n\n' % bench for bench in benches))
    return str(config)


BENCHES = (("first", "python3 bench/first.py --run ci"), ("second", "python3 bench/second.py"))


def test_a_bench_reaching_another_through_a_library_fails(tmp_path):
    config = project(tmp_path, {"bench/first.py": "import os\nimport shared\n",
                                "bench/shared.py": "import numpy\nimport helper\n",
                                "model/helper.py": "def later():\n    import second\n",
                                "bench/second.py": "import shared\n"}, BENCHES)
    assert foreign_scripts(str(tmp_path), config) == {"first": [os.path.join("bench", "second.py")]}


def test_a_bench_importing_another_by_name_fails(tmp_path):
    config = project(tmp_path, {"bench/first.py": "from second import figures\n",
                                "bench/second.py": "figures = 1\n"}, BENCHES)
    assert foreign_scripts(str(tmp_path), config) == {"first": [os.path.join("bench", "second.py")]}


def test_benches_sharing_a_library_pass(tmp_path):
    config = project(tmp_path, {"bench/first.py": "import shared\n", "bench/second.py": "import shared\n",
                                "bench/shared.py": "import math\n"}, BENCHES)
    assert foreign_scripts(str(tmp_path), config) == {}


def test_a_missing_bench_script_fails(tmp_path):
    config = project(tmp_path, {"bench/first.py": "import math\n"}, BENCHES)
    with pytest.raises(AssertionError, match="no script bench/second.py"):
        foreign_scripts(str(tmp_path), config)


def test_a_command_without_one_script_fails(tmp_path):
    config = project(tmp_path, {"bench/first.py": ""}, (("first", "make first"),))
    with pytest.raises(AssertionError, match="names 0 scripts"):
        bench_scripts(config)
