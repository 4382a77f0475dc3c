# Test markers and design copies
import pathlib

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent


def pytest_configure(config):
    config.addinivalue_line("markers", "built: needs the netlists, layouts and extraction of make check-built, and runs xschem or ngspice")


def changed_design(kit, changes, replacements, folder):
    # Replace text, then whole lines of the committed design
    text = (ROOT / "design" / f"{kit}.toml").read_text()
    for old, new in replacements:
        assert old in text, f"design/{kit}.toml has no {old!r}"
        text = text.replace(old, new)
    section = ""
    done = set()
    lines = []
    for line in text.splitlines():
        if line.startswith("["):
            section = line.strip("[]") + "."
        key = section + line.split("=")[0].strip() if "=" in line else None
        if key in changes:
            line = f"{line.split('=')[0].strip()} = {changes[key]}"
            done.add(key)
        lines.append(line)
    assert done == set(changes), f"design/{kit}.toml has no line for {sorted(set(changes) - done)}"
    path = folder / f"{kit}_changed.toml"
    path.write_text("\n".join(lines) + "\n")
    return path


@pytest.fixture
def design_copy(tmp_path):
    # Hand each test a writer of changed copies in its own folder
    def make(kit, changes=None, replacements=()):
        return changed_design(kit, changes or {}, replacements, tmp_path)
    return make
