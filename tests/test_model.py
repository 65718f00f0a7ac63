"""Model of the channel against known answers"""
from pathlib import Path

import numpy as np
import pytest

from cayro import design, kit, model
from cayro.model_bench import printed, settling_fit, vout_difference

UNIT = 25e-15


def split_array(term=1.0, bridge=32 / 31, lsb_stray=0.0, top_stray=0.0):
    return model.SplitArray(np.full(31, UNIT), UNIT * np.array([1, 2, 4, 8, 16.0]),
                            np.asarray(term * UNIT), np.asarray(bridge * UNIT),
                            top_stray, lsb_stray)


def test_ideal_array_has_no_dnl():
    levels = split_array().levels()
    assert np.allclose(levels, np.arange(1024) / 1024)
    assert np.abs(model.dnl(levels)).max() < 1e-9


def test_missing_terminating_unit_gives_the_planned_carry_error():
    worst = model.worst(model.dnl(split_array(term=0.0).levels()))
    assert worst == pytest.approx(-0.97, abs=0.005)


def test_bridge_drawn_as_one_unit_moves_every_carry():
    worst = model.worst(model.dnl(split_array(bridge=1.0).levels()))
    assert worst == pytest.approx(0.94, abs=0.01)


def test_stray_on_the_lsb_node_moves_carries_as_planned():
    # 1 fF there shifts the 31 carries by about 0.039 LSB
    worst = model.worst(model.dnl(split_array(lsb_stray=1e-15).levels()))
    assert abs(worst) == pytest.approx(0.039 * UNIT / 25e-15, abs=0.004)


def test_stray_on_top_is_only_a_gain_error():
    array = split_array(top_stray=100e-15)
    assert np.abs(model.dnl(array.levels())).max() < 1e-9
    # The array looks like 32 units into TOP, so 4 units of stray leave 32/36 of the swing
    assert array.attenuation() == pytest.approx(32 / 36, rel=0.005)


def test_known_gain_and_offset_give_a_known_code():
    front = model.FrontEnd(1e6, 7.8125e-9, 1e-3, 1e-9)
    channel = model.Channel(front, split_array(), 0.0, 0.0)
    code, vout = channel.first_code(1.25e-6, 156)
    assert vout == pytest.approx(0.6 + 1e-3 - 1e6 * (1.25e-6 - 156 * 7.8125e-9))
    assert code == 450


def test_comparator_offset_moves_the_code_by_its_share_of_an_lsb():
    lsb = 0.5 / 1024
    vin = design.REFN + 300.5 * lsb
    assert model.successive_approximation(split_array(), vin) == 300
    assert model.successive_approximation(split_array(), vin, offset=-lsb) == 299
    assert model.successive_approximation(split_array(), vin, offset=+lsb) == 301


def test_settling_picks_the_time_constant_of_an_exponential():
    t = np.linspace(0, 60e-6, 3001)
    v = 0.569 + 0.031 * np.exp(-t / 3e-6)
    assert settling_fit(t, v, 0.0) == pytest.approx(3e-6, rel=0.02)
    front = model.FrontEnd(1e6, 7.8125e-9, 0.0, 3e-6)
    assert front.at(0.6, 0.569, 3e-6) == pytest.approx(0.569 + 0.031 / np.e)


def test_settling_fit_fails_on_a_flat_tail():
    t = np.linspace(0, 60e-6, 100)
    with pytest.raises(ValueError):
        settling_fit(t, np.full_like(t, 0.5), 0.0)


def test_vout_difference_keeps_the_model_side_positive():
    assert vout_difference(0.56851, 0.56900) == pytest.approx((-0.49, 0.49), abs=1e-9)
    assert vout_difference(0.56900, 0.56851) == pytest.approx((0.49, 0.49), abs=1e-9)
    assert f"{vout_difference(np.float64(0.56925900), 0.56925902)[0]:.4f}" == "0.0000"


@pytest.mark.parametrize("missing", [None, float("nan"), float("inf"), "0.569", True])
def test_vout_difference_fails_without_both_voltages(missing):
    with pytest.raises(ValueError, match="model"):
        vout_difference(missing, 0.569)
    with pytest.raises(ValueError, match="transistor"):
        vout_difference(0.569, missing)


@pytest.mark.parametrize("values", [[0.3, -0.5], [-0.5, 0.3]])
def test_worst_is_the_same_in_both_orders(values):
    assert model.worst(np.array(values)) == -0.5


def test_spread_of_drawn_arrays_is_repeatable_and_grows_with_sigma(tmp_path):
    mim = kit.MimData(2e-15, 0.15, 0.0047)
    capacitors = netlist_capacitors(tmp_path)
    netlist = model.read_array(capacitors, mim)
    first, _ = model.dnl_spread(netlist, 500, seed=3)
    again, _ = model.dnl_spread(netlist, 500, seed=3)
    assert first == again
    wider = model.read_array(capacitors, kit.MimData(2e-15, 0.15, 0.047))
    assert model.dnl_spread(wider, 500, seed=3)[0] > 5 * first


def write_netlist(path, drop_term=False, drop_unit=None):
    lines = [".subckt cayro_capdac VSS TOP"]
    for unit in range(31):
        if unit != drop_unit:
            lines.append(f"XCm{unit} TOP BM{unit} sky130_fd_pr__cap_mim_m3_1 W=3.45 L=3.45 MF=1 m=1")
    for bit in range(5):
        for copy in range(1 << bit):
            lines.append(f"XCl{bit}_{copy} LSBN BL[{bit}] sky130_fd_pr__cap_mim_m3_1 W=3.45 L=3.45 MF=1 m=1")
    if not drop_term:
        lines.append("XCterm LSBN BT sky130_fd_pr__cap_mim_m3_1 W=3.45 L=3.45 MF=1 m=1")
    lines += ["XCbridge LSBN TOP sky130_fd_pr__cap_mim_m3_1 W=3.58 L=3.45",
              "+ MF=1 m=1", "C_wtop TOP VSS 10f m=1", "C_wlsb LSBN VSS 3f m=1", ".ends"]
    path.write_text("\n".join(lines) + "\n")
    return path


def netlist_capacitors(folder, **changes):
    return kit.capacitors(write_netlist(folder / "capdac.spice", **changes))


def test_netlist_gives_the_drawn_array(tmp_path):
    mim = kit.MimData(2e-15, 0.15, 0.0047)
    array = model.read_array(netlist_capacitors(tmp_path), mim).array()
    assert array.msb[0] == pytest.approx(2e-15 * 3.6 * 3.6)
    assert array.bridge / array.msb[0] == pytest.approx(3.73 / 3.6)
    assert array.lsb_stray == pytest.approx(3e-15)
    assert array.top_stray == pytest.approx(10e-15)
    without = model.read_array(netlist_capacitors(tmp_path, drop_term=True), mim).array()
    assert model.worst(model.dnl(without.levels())) < -0.8


def test_a_missing_msb_unit_fails(tmp_path):
    with pytest.raises(ValueError):
        model.read_array(netlist_capacitors(tmp_path, drop_unit=7), kit.MimData(2e-15, 0.15, 0.0047))


def test_a_garbled_capacitor_fails(tmp_path):
    path = tmp_path / "capdac.spice"
    path.write_text(".subckt cayro_capdac TOP\nC_wtop TOP VSS 10q\n.ends\n")
    with pytest.raises(ValueError):
        kit.capacitors(path)


def kit_files(folder, capacitance="{2e-15+corner_factor*2.3e-16} + process_mc_factor*MC_PR_SWITCH*1"):
    parameters = folder / "parameters_cap_high.spice"
    parameters.write_text(f".param sw_cap_mim_ca = {capacitance}\n"
                          ".param sw_cap_mim_dw = {1.5e-07+corner_factor*9.5e-08}\n")
    global_file = folder / "models_global.spice"
    global_file.write_text(".param\n+ sw_mm_cmim = 4.700e-03 ; MIM\n")
    header = folder / "header.spice"
    header.write_text(f".param corner_factor=1\n.include {parameters}\n.include {global_file}\n")
    return header


def test_kit_constants_come_from_the_header(tmp_path):
    mim = kit.mim_data(kit_files(tmp_path))
    assert mim.area_capacitance == pytest.approx(2.23e-15)
    assert mim.edge_bias == pytest.approx(0.245)
    assert mim.matching == pytest.approx(0.0047)


def test_a_missing_parameter_file_fails(tmp_path):
    header = kit_files(tmp_path)
    (tmp_path / "models_global.spice").unlink()
    with pytest.raises(ValueError):
        kit.mim_data(header)


def test_a_garbled_parameter_fails(tmp_path):
    with pytest.raises(ValueError):
        kit.mim_data(kit_files(tmp_path, capacitance="{2e-15+unknown*2}"))


def test_a_printed_figure_must_appear_once(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("vout_rms_mv = 0.334\n")
    assert printed(log, "vout_rms_mv") == 0.334
    log.write_text("vout_rms_mv = 0.334\nvout_rms_mv = 0.335\n")
    with pytest.raises(ValueError):
        printed(log, "vout_rms_mv")
    log.write_text("nothing here\n")
    with pytest.raises(ValueError):
        printed(log, "vout_rms_mv")


def test_spice_numbers():
    assert kit.spice_number("10f") == pytest.approx(1e-14)
    assert kit.spice_number("1.5meg") == pytest.approx(1.5e6)
    with pytest.raises(ValueError):
        kit.spice_number("3x4")


# Reading an extraction: 25 fF units, and by hand C_b = 25 + 1 = 26 fF and
# C_L = (25 + 1) + 25 + 0.5 + 26 + 2 = 79.5 fF, so the weights C_L a + C_b b are
# BM[0] 79.5 x 26, BM[1] 79.5 x 25 + 26 x 0.5, BL[0] 26 x 26 and BL[1] 26 x 25 fF2
CASES = Path(__file__).parent / "cases"
FLAT = kit.MimData(1e-15, 0.0, 0.0047)


def test_extracted_weights_follow_the_reading_rule():
    weights, totals = model.net_weights(kit.capacitors(CASES / "capdac_2x2.spice"), FLAT)
    assert totals["bridge"] == pytest.approx(26e-15)
    assert totals["c_lsb"] == pytest.approx(79.5e-15)
    assert totals["c_top"] == pytest.approx(82e-15)
    expected = {"BM[0]": 79.5 * 26, "BM[1]": 79.5 * 25 + 26 * 0.5, "BL[0]": 26 * 26, "BL[1]": 26 * 25}
    assert set(weights) == set(expected)
    for net, value in expected.items():
        assert weights[net] == pytest.approx(value * 1e-30)


def test_extracted_wiring_is_sorted_by_the_far_net():
    found = model.couplings(kit.capacitors(CASES / "capdac_2x2.spice"))
    assert found.bridge == pytest.approx(1e-15)
    assert found.top_stray == pytest.approx(5e-15)
    assert found.lsb_stray == pytest.approx(2e-15)
    assert found.nets["BM[0]"] == pytest.approx([1e-15, 0.0])
    assert found.nets["BM[1]"] == pytest.approx([0.0, 0.5e-15])
    assert found.nets["BL[0]"] == pytest.approx([0.0, 1e-15])


def test_wiring_to_a_moving_net_fails():
    with pytest.raises(ValueError, match="T5"):
        model.couplings(kit.capacitors(CASES / "capdac_stray_net.spice"))


def test_bridge_edge_wiring_sets_the_carries(tmp_path):
    # Without its edge wiring the bridge of the full array is 1 % short, and every
    # carry steps by about 0.3 LSB; the reading adds it back
    mim = kit.MimData(2e-15, 0.15, 0.0047)
    path = write_netlist(tmp_path / "capdac.spice")
    lines = path.read_text().replace("C_wlsb LSBN VSS 3f m=1",
                                     "C_wlsb LSBN VSS 3f m=1\nCw0 TOP LSBN 0.27f").splitlines()
    path.write_text("\n".join(lines) + "\n")
    array = model.read_array(kit.capacitors(path), mim).array()
    without = model.read_array(netlist_capacitors(tmp_path), mim).array()
    assert float(array.bridge - without.bridge) == pytest.approx(0.27e-15)
    assert model.worst(model.dnl(array.levels())) < model.worst(model.dnl(without.levels())) - 0.2


def test_split_array_levels_agree_with_the_net_weights(tmp_path):
    mim = kit.MimData(2e-15, 0.15, 0.0047)
    path = write_netlist(tmp_path / "capdac.spice")
    path.write_text(path.read_text().replace(".ends", "Cw0 TOP BL[2] 0.05f\nCw1 LSBN BM3 0.4f\n.ends"))
    capacitors = kit.capacitors(path)
    array = model.read_array(capacitors, mim).array()
    weights, _ = model.net_weights(capacitors, mim)
    total = sum(weights.values())
    code = (1 << 5) * 4 + 0b00100
    on = [f"BM{unit}" for unit in range(4)] + ["BL[2]"]
    assert array.levels([code])[0] == pytest.approx(sum(weights[net] for net in on) / total)
