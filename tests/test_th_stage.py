import re

import pytest

from sokbern.cells import th_stage


def cards(text):
    return [line.split() for line in text.splitlines() if line.startswith("X")]


def test_netlist_has_every_port_in_order():
    first = th_stage.netlist().splitlines()[0].split()
    assert first[:2] == [".subckt", "th_stage"]
    assert tuple(first[2:]) == th_stage.PORTS


def test_every_finger_is_at_most_ten_um():
    for words in cards(th_stage.netlist() + th_stage.bias_netlist()):
        values = dict(word.split("=") for word in words if "=" in word)
        width = float(values["w"].rstrip("u"))
        assert width / int(values["ng"]) <= 10.0, words


def test_dummy_is_half_the_switch_and_shorted_on_the_memory_gate():
    parts = {device.name: device for device in th_stage.devices()}
    assert parts["dummy"].width_um == pytest.approx(parts["switch"].width_um / 2)
    assert parts["dummy"].length_um == parts["switch"].length_um
    assert parts["dummy"].drain == parts["dummy"].source == parts["switch"].source == "mg"


def test_sizes_reach_the_netlist():
    text = th_stage.netlist({"memory": {"finger_um": 2.0}})
    assert re.search(r"^Xmemory md mg VSS VSS sg13_lv_nmos w=8u l=0.13u ng=4$", text, re.M)


@pytest.mark.parametrize("sizes", [
    {"memory": {"finger_um": 0.0}},
    {"memory": {"finger_um": 10.01}},
    {"switch": {"length_um": -0.13}},
    {"switch": {"length_um": 0.12}},
    {"source": {"fingers": 0}},
    {"source": {"fingers": 2.5}},
    {"ntriode": {"finger_um": 0.1}},
    {"no_such_device": {"fingers": 2}},
])
def test_garbled_sizes_fail(sizes):
    with pytest.raises(th_stage.SizeError):
        th_stage.netlist(sizes) + th_stage.bias_netlist(sizes)


def test_limits_of_the_finger_check_are_inclusive():
    th_stage.netlist({"memory": {"finger_um": 10.0}, "switch": {"length_um": 0.13}})


def test_bias_uses_the_cell_devices():
    text = th_stage.bias_netlist()
    parts = {device.name: device for device in th_stage.devices()}
    assert f"w={parts['source'].width_um:g}u l={parts['source'].length_um:g}u" in text
    assert re.search(r"^Isource VBP VSS 32u$", text, re.M)


def test_instance_puts_ports_in_order_and_bias_on_their_nets():
    nets = {port: port.lower() + "_net" for port in th_stage.PORTS if not port.startswith("VB")}
    words = th_stage.instance("xcell", "th_stage", nets).split()
    assert words[0] == "xcell" and words[-1] == "th_stage"
    assert words[1:-1] == [nets.get(port, port.lower()) for port in th_stage.PORTS]


def test_instance_without_a_net_for_a_switch_gate_fails():
    # A switch gate left to a default once turned the PMOS output switch on in a study deck.
    nets = {port: "0" for port in th_stage.PORTS if port not in ("SOB",) and not port.startswith("VB")}
    with pytest.raises(th_stage.SizeError):
        th_stage.instance("xcell", "th_stage", nets)
