"""Sign-off scripts run the checkout's own package"""

import os
import re
import shlex
import subprocess
import tomllib

import pytest

from benchtools import ROOT

CONFIGS = sorted(path for path in (ROOT / "signoff").glob("*.toml") if not path.name.endswith(".limits.toml"))
PROBE = "-c 'import pretrack; print(pretrack.__file__)'"
MODULE = re.compile(r"-m pretrack\.\w+.*$")


def scripts():
    """(configuration, key, text) of every post and command in the sign-off configurations."""
    found = []
    for path in CONFIGS:
        config = tomllib.loads(path.read_text())
        for kind in ("bench", "fault", "spec"):
            for entry in config.get(kind, []):
                for key in ("post", "command", "build"):
                    if key in entry:
                        found.append((path.name, f"{entry.get('name', kind)}.{key}", entry[key]))
    return found


def recipe(target):
    """Lines that make would run for a target, without running them."""
    result = subprocess.run(["make", "-n", "-s", target], cwd=ROOT, capture_output=True, text=True, timeout=60)
    if result.returncode != 0:
        raise AssertionError(f"make -n {target} failed:\n{result.stderr}")
    return result.stdout.splitlines()


def imported_by(line, env, through_make):
    """The pretrack file that the interpreter of a line that runs -m pretrack.X would import."""
    probe = MODULE.sub(PROBE, line)
    if through_make:
        # The probe runs as a recipe, so that it gets what the Makefile exports
        command = ["make", "-s", "--no-print-directory", "--eval", f"probe:\n\t{probe.replace('$', '$$')}", "probe"]
        result = subprocess.run(command, cwd=ROOT, env=env, capture_output=True, text=True, timeout=60)
    else:
        result = subprocess.run(probe, shell=True, cwd=ROOT, env=env, capture_output=True, text=True, timeout=60)
    if result.returncode != 0:
        raise AssertionError(f"probe of {line!r} failed:\n{result.stderr}")
    return result.stdout.strip().splitlines()[-1]


@pytest.fixture
def decoy(tmp_path):
    """An environment in which a plain python3 imports another copy of pretrack."""
    package = tmp_path / "decoy" / "pretrack"
    package.mkdir(parents=True)
    (package / "__init__.py").write_text("")
    env = {key: value for key, value in os.environ.items() if key != "MAKEFLAGS"}
    env["PYTHONPATH"] = str(tmp_path / "decoy")
    return env, package / "__init__.py"


def test_every_config_is_read():
    print("configurations: " + ", ".join(path.name for path in CONFIGS))
    assert {"comparator.toml", "primitives.toml"} <= {path.name for path in CONFIGS}
    assert any("pretrack" in text for _, _, text in scripts())


def test_scripts_import_the_checkouts_package(decoy):
    env, _ = decoy
    own = str(ROOT / "src" / "pretrack" / "__init__.py")
    checked = 0
    for config, key, text in scripts():
        words = shlex.split(text)
        if words[0] == "make":
            lines = [(line, True) for target in words[1:] for line in recipe(target) if "pretrack" in line]
        else:
            lines = [(text, False)] if "pretrack" in text else []
        for line, through_make in lines:
            assert MODULE.search(line), f"{config} {key}: runs pretrack other than by -m: {line!r}"
            found = imported_by(line, env, through_make)
            print(f"{config} {key}: {line!r} imports {found}")
            assert found == own, f"{config} {key} imports {found}, not the checkout's {own}"
            checked += 1
    assert checked >= 4


def test_plain_python3_is_caught(decoy):
    env, decoy_file = decoy
    found = imported_by("python3 -m pretrack.regen", env, through_make=False)
    print(f"plain python3 -m pretrack.regen imports {found}")
    assert found == str(decoy_file)
