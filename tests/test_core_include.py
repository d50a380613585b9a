# ------------------------------------------------------------------------------
#  test_core_include.py   Bench netlists against the cells
# ------------------------------------------------------------------------------

import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
from tank_devices import TANK_DEVICES  # noqa: E402

LEFT_OUT = {"xd2", "xc2c"}    # second divider and converter, off in normal mode


def subcircuits():
    """{name: (ports, [(instance, nodes, cell)])} of every .subckt in cells/ and benches/."""
    found = {}
    for path in [*ROOT.glob("cells/*.spice"), *ROOT.glob("benches/*.inc")]:
        text = re.sub(r"\n\+", " ", path.read_text().lower())
        for name, ports, body in re.findall(r"(?ms)^\.subckt\s+(\S+)([^\n]*)\n(.*?)^\.ends", text):
            instances = []
            for line in body.split("\n"):
                words = [word for word in line.split(";")[0].split() if "=" not in word]
                if words and words[0][0] == "x":
                    instances.append((words[0], words[1:-1], words[-1]))
            found[name] = (ports.split(), instances)
    return found


def test_core_include_follows_top():
    cells = subcircuits()
    top_ports, top = cells["troq_top"]
    core_ports, core = cells["troq_core"]
    assert core_ports == [port for port in top_ports if port != "div4"]
    assert sorted(core) == sorted(entry for entry in top if entry[0] not in LEFT_OUT)


def test_tank_devices_exist():
    cells = subcircuits()

    def resolve(path):
        """The cell and node names reached by a hierarchical name below XDUT."""
        cell, parts = "troq_top", path.split(".")[1:]
        for part in parts[:-1]:
            cell = {instance: name for instance, _, name in cells[cell][1]}[part]
        ports, instances = cells[cell]
        nodes = set(ports) | {node for _, names, _ in instances for node in names}
        return cell, parts[-1], nodes, {instance for instance, _, _ in instances}

    for device, *terminals in TANK_DEVICES:
        _, name, _, instances = resolve(device)
        assert name in instances, device
        for column in terminals:
            if column == "0":
                continue
            node = re.fullmatch(r"v\((.*)\)", column)[1]
            if node.startswith("xdut.xcore."):
                node = node.replace("_", ".", 1)
            if node.startswith("xdut."):
                _, last, nodes, _ = resolve(node)
                assert last in nodes, f"{column} of {device}"


def test_load_replica_is_the_buffer_load():
    """The osc bench reads the buffer current through a replica of the buffer's load."""
    def geometry(text, name):
        line = next(line for line in text.splitlines() if line.startswith(name))
        return sorted(word for word in line.split(";")[0].split() if word.startswith(("w=", "l=", "rppd")))
    buffer = (ROOT / "cells" / "troq_buf.spice").read_text()
    pins = (ROOT / "benches" / "troq_pins.inc").read_text()
    assert geometry(buffer, "XRL") == geometry(pins, "XRREP")


def test_stress_decks_save_every_tank_node():
    """The tune and startup decks save the nodes that tank_devices.py reads."""
    from tank_devices import COLUMNS
    for deck in ("tune.sp", "startup.sp"):
        text = re.sub(r"\n\+", " ", (ROOT / "benches" / deck).read_text().lower())
        found = re.search(r"^set columns = \((.*?)\)\s*$", text, re.M)
        assert found, deck
        saved = set(found[1].split())
        assert not [column for column in COLUMNS if column not in saved], deck
