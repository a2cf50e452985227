import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

import klayout.db as db

from cacmatch import inspect
from cacmatch.kit import Kit

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
MISSES = ROOT / "tests" / "misses.txt"
EXTRACTED = ROOT / "build" / "cdac10_ext.spice"

# tables that a test writes for the end of the session
SUMMARY = []


# the split plan takes about a minute to size on one core, so its run starts as soon as its test is
# collected and goes on beside the other tests, which leave a core idle much of the time
SPLIT_SIZING = {"test": "test_committed_split_plan_matches_its_generator",
                "folder": ROOT / "build" / "split_sizing",
                "command": ["--kit", "ihp-sg13g2", "--bits", "12", "--vref", "1.2", "--diff", "--ktc-max", "0.2m",
                            "--dnl3s", "0.5", "--split", "6"]}


# last, so that the items are those that -k and -m leave
@pytest.hookimpl(trylast=True)
def pytest_collection_modifyitems(config, items):
    listed = {line.strip() for line in MISSES.read_text().splitlines() if line.strip() and not line.startswith("#")}
    for item in items:
        if item.nodeid in listed:
            item.add_marker(pytest.mark.xfail(reason="a known miss, listed in tests/misses.txt", strict=False))
    if any(item.name == SPLIT_SIZING["test"] for item in items):
        folder = SPLIT_SIZING["folder"]
        shutil.rmtree(folder, ignore_errors=True)
        folder.mkdir(parents=True)
        command = [sys.executable, "-m", "cacmatch", "size", *SPLIT_SIZING["command"],
                   "--out", str(folder / "cdac12.yaml"), "--build", str(folder / "build")]
        with open(folder / "stdout", "w") as stdout, open(folder / "stderr", "w") as stderr:
            # niced, so that it takes the idle time and leaves the tests their pace
            SPLIT_SIZING["process"] = subprocess.Popen(command, cwd=ROOT, stdout=stdout, stderr=stderr,
                                                       preexec_fn=lambda: os.nice(10))


def pytest_sessionfinish(session):
    process = SPLIT_SIZING.get("process")
    if process is not None and process.poll() is None:
        process.kill()
        process.wait()


def pytest_terminal_summary(terminalreporter):
    for text in SUMMARY:
        terminalreporter.write_sep("-", "figures")
        terminalreporter.write_line(text)


def place(plan, build, *options, package_root=ROOT):
    command = [sys.executable, "-m", "cacmatch", "place", str(plan), "--build", str(build), *options]
    return subprocess.run(command, cwd=package_root, capture_output=True, text=True)


def pin_labels(gds, cell):
    """The y of every text label on Metal3 and TopMetal2 in the top cell, by name, and the cell's bottom."""
    layout = db.Layout()
    layout.read(str(gds))
    top = layout.cell(cell)
    kit = Kit("ihp-sg13g2")
    labels = {}
    for name in ("metal3", "topmetal2"):
        index = layout.layer(*kit.layer(name, "text"))
        for shape in top.shapes(index).each():
            labels.setdefault(shape.text.string, []).append(shape.text.y * layout.dbu)
    return labels, top.dbbox().bottom


def patched_package(folder, patch):
    """A copy of the package with a test patch applied, for planted faults."""
    shutil.copytree(ROOT / "cacmatch", folder / "cacmatch")
    subprocess.run(["patch", "-p1", "-s", "-i", str(patch)], cwd=folder, check=True)
    return folder


@pytest.fixture(scope="session")
def cdac10_build(tmp_path_factory):
    build = tmp_path_factory.mktemp("cdac10")
    result = place(ROOT / "designs" / "cdac10.yaml", build, "--centroid", "2d", "--dummy-rings", "2")
    assert result.returncode == 0, result.stderr
    return build


@pytest.fixture(scope="session")
def cdac10_sides(cdac10_build):
    return inspect.read(cdac10_build / "cdac10_array.gds")


@pytest.fixture(scope="session")
def netlist():
    """The extracted block, which make test writes with signoff before the tests run."""
    if not EXTRACTED.is_file():
        pytest.fail(f"{EXTRACTED} is missing; make test extracts it with signoff")
    return EXTRACTED
