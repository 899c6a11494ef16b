"""Tests of the model's parameters from the block decks."""

import pytest

from measure import agreement, model
from measure.waveform import MeasurementError

UNIT = "w=3.6e-6 l=3.6e-6 m=1"


def cdac_netlist(bit9_units=16, extra_lines=()):
    """A C-DAC subcircuit with its capacitors and one driver, as xschem writes it."""
    lines = [".subckt cdac VDDA VSSA VREF VCM XREF BUS GATE TOP X SAMPLE_TOP SAMPLE D9 D8 D7 D6 D5 D4 D3 D2 D1 D0",
             "XMdrive9_pullup bottom9 up9 VREF VDDA sg13_lv_pmos w=4.8u l=0.13u ng=1 m=1"]
    counts = {9: bit9_units, 8: 8, 7: 4, 6: 2, 5: 1}
    for bit, count in counts.items():
        lines += [f"XCmsb{bit}_{index} TOP bottom{bit} cap_cmim {UNIT}" for index in range(count)]
    for bit, count in zip(range(4, -1, -1), (16, 8, 4, 2, 1)):
        lines += [f"XClsb{bit}_{index} X bottom{bit} cap_cmim {UNIT}" for index in range(count)]
    lines += [f"XCextra TOP bottom_extra cap_cmim {UNIT}", f"XCtermination X XREF cap_cmim {UNIT}",
              "XCattenuation TOP X cap_cmim w=3.69e-6", "+ l=3.69e-6 m=1",
              "XCswing TOP VSSA cap_cmim w=14.55e-6 l=14.55e-6 m=1", "XCref_decouple VREF VSSA cap_cmim w=82e-6 l=82e-6 m=1",
              *extra_lines, ".ends", ".subckt other A B", "XCstray A B cap_cmim w=1u l=1u", ".ends"]
    return "\n".join(lines) + "\n"


def measured(netlist, value=20e-15):
    """Every capacitor of both halves at one value, with the wire loads."""
    found = {f"c_{side}_{name}": value for side in ("p", "n") for name, *_ in model.capacitors(netlist)}
    for side in ("p", "n"):
        found[f"c_{side}_wire_top"] = 30e-15
        found[f"c_{side}_wire_x"] = 10e-15
    return found


# Figures and headers

def test_figures_reads_name_number_lines_only():
    text = "comparator: threshold 1 mV\nvcm = 0.3\ndelay_1mv = 2.9E-10\nword = abc\n  ron_0 = 141.5  \n"
    assert model.figures(text) == {"vcm": 0.3, "delay_1mv": 2.9e-10, "ron_0": 141.5}


def test_nominal_header_drops_mismatch_only(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* tt sample 3\n.lib /kit/cornerMOSlv.lib mos_tt_mismatch\n.lib /kit/cornerCAP.lib cap_typ_mismatch\n"
                      ".lib /kit/cornerDIO.lib dio_tt\n.option seed=3\n.temp 27\n")
    text = model.nominal_header(header, tmp_path).read_text()
    assert ".lib /kit/cornerMOSlv.lib mos_tt\n" in text
    assert ".lib /kit/cornerCAP.lib cap_typ\n" in text
    assert "_mismatch" not in text
    assert ".option seed=3" in text and ".temp 27" in text


def test_deck_body_drops_title_and_end(tmp_path):
    deck = tmp_path / "deck.sp"
    deck.write_text("Title line\nv1 a 0 1\n.END\n")
    assert model.deck_body(deck) == "v1 a 0 1\n"


# Capacitors

def test_capacitors_joins_continuation_lines_and_keeps_to_the_cdac():
    found = model.capacitors(cdac_netlist())
    names = [name for name, *_ in found]
    assert "xcattenuation" in names and "xcstray" not in names
    attenuation = [entry for entry in found if entry[0] == "xcattenuation"][0]
    assert attenuation[1:] == ("top", "x", "w=3.69e-6 l=3.69e-6 m=1")
    assert len(found) == 16 + 8 + 4 + 2 + 1 + 16 + 8 + 4 + 2 + 1 + 5


def test_groups_count_units_per_bit():
    netlist = cdac_netlist()
    groups = model.group_capacitors(netlist, measured(netlist))
    for bit, units in ((9, 16), (8, 8), (7, 4), (6, 2), (5, 1), (4, 16), (3, 8), (2, 4), (1, 2), (0, 1)):
        assert groups[f"cap{bit}_p"] == pytest.approx(units * 20e-15)
        assert groups[f"cap{bit}_n"] == pytest.approx(units * 20e-15)
    assert groups["cap_extra_p"] == pytest.approx(20e-15)
    assert groups["cap_fixed_n"] == pytest.approx(20e-15)
    assert "cap_ref_decouple_p" not in groups


def test_groups_follow_a_missing_unit():
    netlist = cdac_netlist(bit9_units=15)
    groups = model.group_capacitors(netlist, measured(netlist))
    assert groups["cap9_p"] == pytest.approx(15 * 20e-15)
    assert groups["cap8_p"] == pytest.approx(8 * 20e-15)


def test_groups_take_each_half_its_own_values():
    netlist = cdac_netlist()
    values = measured(netlist)
    values["c_n_xcmsb9_0"] = 25e-15
    groups = model.group_capacitors(netlist, values)
    assert groups["cap9_n"] - groups["cap9_p"] == pytest.approx(5e-15)


def test_missing_cdac_fails():
    with pytest.raises(MeasurementError, match="no subcircuit cdac"):
        model.capacitors(".subckt other A B\nXC A B cap_cmim w=1u l=1u\n.ends\n")


def test_empty_group_fails():
    netlist = cdac_netlist().replace("XCextra TOP bottom_extra", "XCextra TOP bottom9")
    with pytest.raises(MeasurementError, match="cap_extra"):
        model.group_capacitors(netlist, measured(netlist))


def test_wire_loads_need_top_and_x():
    core = "x_wire_topp TOPP VSSA cparasitic c=30f\nx_wire_xp XP VSSA cparasitic c=10f\n"
    assert model.wire_loads(core) == {"top": "c=30f", "x": "c=10f"}
    with pytest.raises(MeasurementError, match="xp"):
        model.wire_loads("x_wire_topp TOPP VSSA cparasitic c=30f\n")


def test_capacitor_deck_measures_every_capacitor_of_both_halves():
    netlist = cdac_netlist()
    core = "x_wire_topp TOPP VSSA cparasitic c=30f\nx_wire_xp XP VSSA cparasitic c=10f\n"
    deck, names = model.capacitor_deck(netlist, core)
    assert len(names) == 2 * (len(model.capacitors(netlist)) + 2)
    assert "vp_xcmsb9_0 p_xcmsb9_0 0 dc 0 ac 1" in deck
    assert "xcmsb9_0_n n_xcmsb9_0 0 cap_cmim w=3.6e-6 l=3.6e-6 m=1" in deck
    assert 'echo "c_n_wire_x = $&c_n_wire_x"' in deck


# Parameter files and noise

def test_parameters_round_trip(tmp_path):
    path = tmp_path / "parameters.txt"
    model.write_parameters(path, {"vref": 1.0, "ron_0": 141.53, "cap9_p": 3.2e-13}, "corner tt")
    assert model.read_parameters(path) == {"vref": 1.0, "ron_0": 141.53, "cap9_p": 3.2e-13}


def test_garbled_parameter_line_fails(tmp_path):
    path = tmp_path / "parameters.txt"
    path.write_text("vref 1.0\nron_0\n")
    with pytest.raises(MeasurementError, match="ron_0"):
        model.read_parameters(path)


def test_ktc_noise_of_one_picofarad():
    parameters = {"temperature": 300.0, "cap_extra_p": 0.0, "cap_top_p": 0.0, "cap_attenuation_p": 0.0}
    parameters.update({f"cap{bit}_p": 0.2e-12 for bit in range(5, 10)})
    assert model.ktc_noise(parameters) == pytest.approx((2 * 1.380649e-23 * 300 / 1e-12) ** 0.5, rel=1e-9)


def test_run_outside_signoff_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    with pytest.raises(MeasurementError, match="SIGNOFF_DIR"):
        model.main([])


# Header of a deck run

def test_run_header_stops_at_the_cells(tmp_path):
    (tmp_path / "run.sp").write_text("* run at tt\n.lib /kit/cornerMOSlv.lib mos_tt\n.temp 27\n.param vdd=1.2\n"
                                     ".include cells.spice\n.subckt core A\n.ends\n")
    text = open(agreement.run_header(tmp_path)).read()
    assert text == ".lib /kit/cornerMOSlv.lib mos_tt\n.temp 27\n.param vdd=1.2\n"


def test_run_header_without_models_fails(tmp_path):
    (tmp_path / "run.sp").write_text("* run\n.param vdd=1.2\n.include cells.spice\n")
    with pytest.raises(MeasurementError, match="no models"):
        agreement.run_header(tmp_path)


def test_run_header_without_cells_fails(tmp_path):
    (tmp_path / "run.sp").write_text("* run\n.lib /kit/a.lib mos_tt\n.temp 27\n")
    with pytest.raises(MeasurementError, match="cells.spice"):
        agreement.run_header(tmp_path)
