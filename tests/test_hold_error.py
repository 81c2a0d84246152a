import pytest

from sokbern import hold_error, kit


@pytest.fixture(scope="module")
def trim_point(tmp_path_factory):
    corner = hold_error.points()[0]
    return corner, hold_error.point_report(corner, tmp_path_factory.mktemp("hold_error"))


def test_parts_add_up_to_the_total(trim_point):
    _, report = trim_point
    for sign, row in report["rows"].items():
        assert row["sum"] == pytest.approx(row["total"], abs=0.03), sign


def test_injection_without_dummy_against_charge_over_tau(trim_point):
    """A second calculation: half the channel charge and the overlap charge, over tau = C/gm, at 0."""
    _, report = trim_point
    simulated = report["rows"][0.0]["no_dummy"]
    hand = report["hand"]["error_pct"]
    assert simulated > 0 and hand > 0
    assert 0.6 < simulated / hand < 1.4


def test_the_dummy_takes_back_most_of_the_charge(trim_point):
    _, report = trim_point
    for row in report["rows"].values():
        assert abs(row["switch_charge"] + row["feedthrough"]) < 0.1 * row["no_dummy"]


def test_the_trim_point_is_ss_at_27_c_and_1v2():
    corner = hold_error.points()[0]
    assert (corner.process, corner.temp, corner.vdd) == ("ss", 27.0, 1.2)


def test_a_missing_held_current_fails():
    text = "\n".join(f"held_real_{index}_{target} = 1e-6" for index in range(3) for target in hold_error.TARGETS)
    with pytest.raises(kit.KitError):
        hold_error.parse_holds(text)


def test_a_garbled_held_current_fails():
    lines = [f"held_{variant}_{index}_{target} = 1e-6" for variant in hold_error.VARIANTS for index in range(3)
             for target in hold_error.TARGETS]
    lines[4] = lines[4].replace("1e-6", "1,0e-6")
    with pytest.raises(kit.KitError):
        hold_error.parse_holds("\n".join(lines))


def test_a_sampling_run_without_overlaps_fails():
    text = "\n".join(f"sample {sign:+.0f}\n" + "\n".join(f"q{k} = 0.1" for k in range(8)) for sign in hold_error.INPUTS)
    with pytest.raises(kit.KitError):
        hold_error.parse_samples(text)


def test_error_sign_follows_the_held_current():
    # The cell gives out minus the sample, so a held current of -19.9 uA after +A is 0.5 % short.
    assert hold_error.error_pct(-19.9e-6, 1.0) == pytest.approx(0.5)
    assert hold_error.error_pct(19.9e-6, -1.0) == pytest.approx(-0.5)
