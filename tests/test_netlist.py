# ---------------------------------------------------------------------------
# test_netlist.py    Circuit rules on the blocks and on known cases
# ---------------------------------------------------------------------------

from pathlib import Path

import pytest

from gretil import netlist

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"

# Ports of each leaf, as in the architecture's block table
PORTS = {
    "bias":          "IBIAS VB_P GEN_D VDD VSS",
    "bias_copy":     "VB_P GEN_D I_TIA I_GAIN I_BUF VDD",
    "channel_bias":  "I_TIA I_GAIN I_BUF VB_TIA VB_GAIN VSS",
    "tia_inverter":  "IN OUT VB_TIA VDD VSS",
    "tia_feedback":  "IN OUT RANGE VDD VSS VSSQ",
    "tia_rail":      "VDD VDD_TIA VSS VSSQ",
    "s2d_filter":    "IN REF VDD VSS",
    "gain1":         "INP INN OUTP OUTN VB_GAIN VDD VSS",
    "gain2":         "INP INN OUTP OUTN VB_GAIN VDD VSS",
    "output_buffer": "INP INN OUTP OUTN VB_BUF VDD VSS",
}
CORE_PORTS = "IN G1P G1N TIA_OUT REF RANGE VB_TIA VB_GAIN VDD VSS VSSQ"
TOP_PORTS = "IN OUTP OUTN RANGE IBIAS VDD VSS VSSQ"
CHANNEL_PORTS = "IN OUTP OUTN RANGE I_TIA I_GAIN I_BUF VDD VSS VSSQ"
CORE_LEAVES = ["gain1", "s2d_filter", "tia_feedback", "tia_inverter", "tia_rail"]


def leaf(name):
    return netlist.read(ROOT / "ip" / f"{name}.spice")[name]


# ---------------------------------------------------------------------------
# The blocks
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("name", sorted(PORTS))
def test_leaf_ports(name):
    assert " ".join(leaf(name).ports) == PORTS[name]


@pytest.mark.parametrize("name", sorted(PORTS))
def test_leaf_rules(name):
    assert netlist.problems(leaf(name), set(PORTS)) == []


@pytest.mark.parametrize("name", sorted(PORTS))
def test_leaf_has_devices(name):
    assert any(element.model in netlist.KIT_DEVICES for element in leaf(name).elements)


def test_core():
    core = netlist.read(ROOT / "ip" / "core.spice")["core"]
    assert " ".join(core.ports) == CORE_PORTS
    assert sorted(element.model for element in core.elements) == CORE_LEAVES
    assert netlist.problems(core, set(PORTS)) == []


def test_channel():
    channel = netlist.read(ROOT / "ip" / "channel.spice")["channel"]
    assert " ".join(channel.ports) == CHANNEL_PORTS
    instances = [element for element in channel.elements if element.model]
    assert sorted(element.model for element in instances) == ["channel_bias", "core", "gain2", "output_buffer"]
    assert all("m" not in element.params for element in instances)
    loads = [element for element in channel.elements if not element.model]
    assert loads and all(element.name.lower().startswith("cw_") for element in loads)


def test_top_level():
    top = netlist.read(ROOT / "ip" / "gretil.spice")["gretil"]
    assert " ".join(top.ports) == TOP_PORTS
    assert sorted(element.model for element in top.elements) == ["bias", "bias_copy", "channel"]
    assert all("m" not in element.params for element in top.elements)


def test_array():
    array = netlist.read(ROOT / "ip" / "gretil4.spice")["gretil4"]
    instances = [element for element in array.elements if element.model]
    assert sorted(element.model for element in instances) == ["bias"] + ["bias_copy"] * 4 + ["channel"] * 4
    assert all("m" not in element.params for element in instances)
    estimates = [element for element in array.elements if not element.model]
    assert len(estimates) == 8 and all(element.name.lower().startswith("rw_") for element in estimates)
    assert [port for port in array.ports if port.startswith("VSSQ")] == ["VSSQ1", "VSSQ2", "VSSQ3", "VSSQ4"]


def test_feedback_units():
    units = [element for element in leaf("tia_feedback").elements if element.model == "sky130_fd_pr__res_high_po"]
    assert units and all(float(element.params["w"]) >= 2.85 for element in units)


# ---------------------------------------------------------------------------
# Known cases
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("case, name, words", [
    ("ideal_resistor", "bad_ideal", "ideal element"),
    ("no_junctions", "bad_junctions", "has no ad, as, pd, ps"),
    ("own_multiplier", "bad_multiplier", "puts m= on"),
    ("wrong_kit", "bad_kit", "nokit_fd_pr__nfet_01v8, which is no kit device"),
])
def test_rule_catches(case, name, words):
    circuit = netlist.read(CASES / f"{case}.spice")
    found = netlist.problems(circuit[name], set(circuit))
    assert len(found) == 1 and words in found[0]


def test_good_case_passes():
    circuit = netlist.read(CASES / "good_block.spice")
    assert netlist.problems(circuit["good_pair"], set(circuit)) == []
    assert len(circuit["good_pair"].elements) == 4


def test_truncated_file_fails():
    with pytest.raises(netlist.NetlistError, match="ends inside"):
        netlist.read(CASES / "truncated.spice")


def test_missing_file_fails():
    with pytest.raises(FileNotFoundError):
        netlist.read(CASES / "absent.spice")


# ---------------------------------------------------------------------------
# Benches
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("deck", sorted((ROOT / "bench").glob("*.sp")), ids=lambda path: path.name)
def test_bench_deck_form(deck):
    text = deck.read_text().lower()
    lines = [line.strip() for line in text.split("\n")]
    assert not any(line.startswith((".lib", ".temp", ".option seed", "setseed")) for line in lines)
    assert "{vdd" in text or "rig.spice" in text
