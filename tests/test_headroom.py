import pytest

from sokbern import headroom, kit


@pytest.fixture(scope="module")
def ss_cold(tmp_path_factory):
    return headroom.corner_report(kit.corner("ss_cold"), tmp_path_factory.mktemp("headroom"))


def test_every_stack_device_saturates_at_ss_cold(ss_cold):
    assert min(ss_cold["margins"].values()) >= 0.0, ss_cold["margins"]


def test_input_node_stays_below_the_source_headroom_at_ss_cold(ss_cold):
    assert 0.4 < ss_cold["node"][0] < ss_cold["node"][1] < 0.6


def test_hold_at_the_sampled_voltage_gives_back_the_sample(ss_cold):
    assert abs(ss_cold["transmission_pct"][0.0]) < 0.05


def test_transmission_error_against_output_conductance(tmp_path):
    """A second calculation: the held current's slope against IN, times the move of IN, gives the error at +A."""
    corner = kit.corner("tt")
    folder = kit.prepare_run(tmp_path)
    (folder / "sample.sp").write_text(headroom.deck(corner))
    samples = headroom.parse(kit.ngspice(folder / "sample.sp", folder), "sample")
    step = 0.005
    held = {}
    for name, node in (("own", samples[1.0]["v(in)"]), ("lower", samples[1.0]["v(in)"] - step)):
        moved = dict(samples)
        moved[-1.0] = dict(samples[-1.0], **{"v(in)": node})
        (folder / f"{name}.sp").write_text(headroom.hold_deck(corner, moved))
        held[name] = headroom.parse(kit.ngspice(folder / f"{name}.sp", folder), "hold")[1.0]["i(vnode)"]
    conductance = (held["own"] - held["lower"]) / step
    move = samples[-1.0]["v(in)"] - samples[1.0]["v(in)"]
    predicted_pct = conductance * move / (headroom.AMPLITUDE_UA * 1e-6) * 100
    measured_pct = headroom.corner_report(corner, tmp_path / "report")["transmission_pct"][1.0]
    assert measured_pct > 0
    assert 0.67 < measured_pct / predicted_pct < 1.5


def test_a_run_with_a_missing_point_fails():
    text = "sample -1\nv(in) = 0.4\nsample +1\nv(in) = 0.5\n"
    with pytest.raises(kit.KitError):
        headroom.parse(text, "sample")


def test_a_garbled_value_fails():
    text = "sample -1\nv(in) = 0.4\nsample +0\nv(in) = 0.45\nsample +1\nv(in) = 0,5x\n"
    with pytest.raises(kit.KitError):
        headroom.parse(text, "sample")


def test_least_margin_is_taken_in_both_orders():
    devices = headroom.stack()

    def point(memory):
        values = {}
        for device in devices:
            values[headroom.probe(device, "vds").lower()] = 0.3
            values[headroom.probe(device, "vdss").lower()] = 0.1
        values[headroom.probe(devices[0], "vdss").lower()] = memory
        return values

    for order in ((0.2, 0.25), (0.25, 0.2)):
        samples = {-1.0: point(order[0]), 0.0: point(0.1), 1.0: point(order[1])}
        assert headroom.margins(samples)["memory"] == pytest.approx(0.05)
