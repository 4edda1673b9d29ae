import dataclasses
import json
import math
import os
import subprocess
import sys
import tempfile
import unittest

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "model"))
import falsar  # noqa: E402

SCRIPT = os.path.join(os.path.dirname(__file__), "..", "model", "falsar.py")
IDEAL_CASE = os.path.join(os.path.dirname(__file__), "cases", "model_ideal.json")
CU = 6.32e-15
LSB = 1.0 / 512

# ideal counts with a top-plate parasitic of 3.6 units a side
COUNT_CP = 3.6 * CU

# whole conversion at the eight inputs, ideal capacitors and switches
INPUT_ENERGY = {
    "built": (52.8, 38.7, 33.5, 37.8, 37.8, 32.8, 42.0, 52.8),
    "paper": (52.8, 38.7, 32.9, 32.9, 32.9, 32.9, 42.0, 52.8),
}


def ideal(order="built", **changes):
    return dataclasses.replace(falsar.Params(order=order), **changes)


def counted(order="built", **changes):
    return ideal(order, cp_p=COUNT_CP, cp_n=COUNT_CP, **changes)


def normal_fraction(z):
    return 0.5 * (1 + math.erf(z / math.sqrt(2)))


def still(levels, states=3):
    """A table that holds one bottom-plate state for every state."""
    table = np.broadcast_to(np.asarray(levels, dtype=np.int8), (1, states, 2, falsar.GROUPS))
    return table.copy()


class SwitchingTableTest(unittest.TestCase):
    def table(self, decisions, order="built"):
        return falsar.switching_table(np.array([decisions]), order)[0]

    def test_cycle_two_lowers_the_higher_side(self):
        for first, side in ((1, 0), (0, 1)):
            levels = self.table([first] + [0] * 9)
            self.assertTrue((levels[0] == falsar.track_levels()).all())
            self.assertTrue((levels[1, side, falsar.HALF:] == falsar.VSS).all())
            self.assertTrue((levels[1, 1 - side, falsar.HALF:] == falsar.VREF).all())
            self.assertTrue((levels[1, :, :falsar.HALF] == falsar.VSS).all())

    def test_bits_equal_branch(self):
        # P higher, then still above half scale: the N side's M half to VCM, group 32 up to VREF
        levels = self.table([1, 1, 1, 0, 0, 0, 0, 0, 0, 0])
        self.assertTrue((levels[2, 1, :falsar.HALF] == falsar.VCM).all())
        self.assertEqual(levels[3, 1, 0], falsar.VREF)
        self.assertEqual(levels[4, 1, 1], falsar.VSS)
        self.assertTrue((levels[3, 0] == levels[1, 0]).all())

    def test_differing_bits_branch_in_both_orders(self):
        decisions = [1, 0, 0, 1, 0, 0, 0, 0, 0, 0]
        built = self.table(decisions, "built")
        paper = self.table(decisions, "paper")

        # cycle 3
        self.assertTrue((built[2, 0, falsar.HALF:] == falsar.VCM).all())
        self.assertTrue((built[2, 1, falsar.HALF:] == falsar.VREF).all())
        self.assertTrue((paper[2, 0, falsar.HALF:] == falsar.VSS).all())
        self.assertTrue((paper[2, 1, falsar.HALF:] == falsar.VCM).all())

        # cycle 4 lowers the N side, cycle 5 raises it
        self.assertEqual(built[3, 1, falsar.HALF], falsar.VCM)
        self.assertEqual(paper[3, 1, falsar.HALF], falsar.VSS)
        self.assertEqual(built[4, 1, 1], falsar.VCM)
        self.assertEqual(paper[4, 1, 1], falsar.VCM)

    def test_return_moves_only_groups_away_from_track(self):
        levels = falsar.switching_table(falsar.code_decisions(np.arange(falsar.CODES)))
        last, first_step, second_step = levels[:, 9], levels[:, 10], levels[:, 11]
        track = falsar.track_levels()
        at_track = last == track
        self.assertTrue((first_step[at_track] == track[np.nonzero(at_track)[1:]]).all())
        self.assertTrue((first_step[:, :, :falsar.HALF] == falsar.VSS).all())
        lhalf = first_step[:, :, falsar.HALF:]
        self.assertTrue((lhalf[last[:, :, falsar.HALF:] != falsar.VREF] == falsar.VCM).all())
        self.assertTrue((second_step == track).all())

    def test_pair_b_moves_only_with_its_half(self):
        for order in falsar.ORDERS:
            levels = falsar.switching_table(falsar.code_decisions(np.arange(falsar.CODES)), order)
            for group in (7, 15):
                pair = levels[:, :10, :, group]
                self.assertTrue((pair[:, 2:] == pair[:, 2:3]).all())

    def test_unknown_order_fails(self):
        with self.assertRaises(ValueError):
            falsar.switching_table(np.zeros((1, 10)), "monotonic")


class ConversionTest(unittest.TestCase):
    def test_ideal_transitions_are_whole_lsb(self):
        k = np.arange(1, falsar.CODES)
        for order in falsar.ORDERS:
            edges = falsar.transitions(ideal(order), falsar.nominal_caps()[None])[0]
            np.testing.assert_allclose(edges, (k - 512) * LSB, atol=1e-12)

    def test_top_plate_parasitic_scales_the_steps(self):
        k = np.arange(1, falsar.CODES)
        params = counted()
        alpha = 128 / (128 + 3.6)
        np.testing.assert_allclose(falsar.alphas(params), [alpha, alpha])
        edges = falsar.transitions(params, falsar.nominal_caps()[None])[0]
        np.testing.assert_allclose(edges, (k - 512) * LSB * alpha, atol=1e-12)

    def test_every_code_reached_in_both_orders(self):
        inputs = (np.arange(4 * falsar.CODES) + 0.5) / (2 * falsar.CODES) - 1
        for order in falsar.ORDERS:
            codes = falsar.convert(inputs, ideal(order))["codes"]
            self.assertEqual(len(np.unique(codes)), falsar.CODES)
            np.testing.assert_array_equal(codes, np.floor(inputs / LSB).astype(int) + 512)

    def test_last_comparison_within_one_lsb(self):
        inputs = np.linspace(-0.95, 0.95, 997)
        for order in falsar.ORDERS:
            plates = falsar.convert(inputs, counted(order))["plates"]
            difference = plates[:, -1, 0] - plates[:, -1, 1]
            self.assertLessEqual(np.abs(difference).max(), LSB * 128 / 131.6 + 1e-12)

    def test_common_mode_range(self):
        low, high = falsar.common_mode_range(counted("built"))
        self.assertGreaterEqual(low, 0.255)
        self.assertLessEqual(low, 0.26)
        self.assertAlmostEqual(high, 0.5)
        low, high = falsar.common_mode_range(counted("paper"))
        self.assertLess(low, 0.02)

    def test_offset_sign_and_interpolation(self):
        params = ideal(offset_v={0.0: 1e-3, 0.25: 2e-3, 0.5: 4e-3})
        self.assertAlmostEqual(float(falsar.comparator_offset(0.375, params)), 3e-3)
        self.assertAlmostEqual(float(falsar.comparator_offset(0.125, params)), 1.5e-3)
        self.assertAlmostEqual(float(falsar.comparator_offset(0.6, params)), 4e-3)

        # a positive offset adds to VP - VN, so codes rise
        steady = ideal(offset_v={0.0: 2.5 * LSB, 0.25: 2.5 * LSB, 0.5: 2.5 * LSB})
        self.assertEqual(falsar.convert([0.2 * LSB], steady)["codes"][0], 514)
        steady = ideal(offset_v={0.0: -2.5 * LSB, 0.25: -2.5 * LSB, 0.5: -2.5 * LSB})
        self.assertEqual(falsar.convert([0.2 * LSB], steady)["codes"][0], 509)

    def test_offset_follows_each_comparison_common_mode(self):
        # the first comparison is made at 0.5 V, the last one of code 513 near 0 V in the paper's order
        params = ideal("paper", offset_v={0.0: 3 * LSB, 0.25: 3 * LSB, 0.5: -3 * LSB})
        edges = falsar.transitions(params, falsar.nominal_caps()[None])[0]
        self.assertAlmostEqual(edges[511] / LSB, 3.0, places=9)
        self.assertAlmostEqual(edges[512] / LSB, 1.0 - 3.0, places=9)

    def test_full_scale_holds_at_the_cp_budget_with_offset(self):
        for sign in (1, -1):
            offset = {mode: sign * 12 * LSB for mode in falsar.OFFSET_COMMON_MODES}
            params = ideal(cp_p=30e-15, cp_n=30e-15, offset_v=offset)
            codes = falsar.convert([-0.9, 0.9], params)["codes"]
            self.assertGreater(codes[0], 0)
            self.assertLess(codes[1], falsar.CODES - 1)

    def test_unequal_top_plate_parasitics_open_the_seams(self):
        params = ideal(cp_p=128 * (1 / 0.956 - 1) * CU, cp_n=128 * (1 / 0.969 - 1) * CU)
        alpha_p, alpha_n = falsar.alphas(params)
        expected = 128 * abs(alpha_p - alpha_n) / ((alpha_p + alpha_n) / 2)
        edges = falsar.transitions(params, falsar.nominal_caps()[None], "built")
        dnl = falsar.linearity_errors(edges)["dnl"][0]
        self.assertAlmostEqual(np.abs(dnl).max(), expected, delta=0.05 * expected)
        self.assertEqual(set(np.argsort(dnl)[:2] + 1), {512, 767})


class NoiseTest(unittest.TestCase):
    def test_comparator_noise_sets_the_first_decision(self):
        # the MSB alone sees the input at 0.5 sigma from its threshold
        sigma = 0.8 * LSB
        result = falsar.convert(np.full(40000, 0.5 * sigma), ideal(noise_v_rms=sigma), seed=3)
        fraction = np.mean(result["codes"] >= 512)
        self.assertAlmostEqual(fraction, normal_fraction(0.5), delta=0.01)

    def test_ktc_on_both_top_plates(self):
        params = ideal(ktc=True, cu=1e-18, temperature=85.0)
        farads = 128 * params.cu
        sigma = math.sqrt(2 * falsar.BOLTZMANN * (85.0 + 273.15) / farads)
        result = falsar.convert(np.full(40000, 0.5 * sigma), params, seed=4)
        fraction = np.mean(result["codes"] >= 512)
        self.assertAlmostEqual(fraction, normal_fraction(0.5), delta=0.01)

    def test_noise_can_be_turned_off(self):
        params = ideal(noise_v_rms=LSB, ktc=True, cu=1e-18)
        codes = falsar.convert(np.full(100, 0.3 * LSB), params, noise=False)["codes"]
        self.assertTrue((codes == 512).all())

    def test_ideal_sndr(self):
        for order in falsar.ORDERS:
            self.assertAlmostEqual(falsar.sndr(ideal(order)), 6.02 * 10 + 1.76 - 1, delta=0.3)

    def test_noise_lowers_sndr(self):
        noisy = falsar.sndr(ideal(noise_v_rms=LSB))
        self.assertGreater(noisy, 49.5)
        self.assertLess(noisy, 52.5)

    def test_sine_must_be_coherent(self):
        with self.assertRaises(ValueError):
            falsar.sndr(ideal(), samples=4096, cycles=1024)


class EnergyTest(unittest.TestCase):
    def test_bit_cycles_paper_order(self):
        energy = falsar.code_energies(ideal("paper"))
        self.assertAlmostEqual(energy["bits"].mean(), 6.60, delta=0.01)
        self.assertAlmostEqual(energy["vcm_net_bits"].mean(), 2.64, delta=0.01)
        self.assertAlmostEqual((energy["bits"] + energy["vcm_net_bits"]).mean(), 9.24, delta=0.01)

    def test_bit_cycles_built_order(self):
        self.assertAlmostEqual(falsar.code_energies(ideal("built"))["bits"].mean(), 8.59, delta=0.01)

    def test_whole_conversion_mean(self):
        for order, mean, bits in (("built", 39.5, 8.57), ("paper", 39.1, 6.64)):
            energy = falsar.code_energies(counted(order))
            self.assertAlmostEqual(energy["total"].mean(), mean, delta=0.05)
            self.assertAlmostEqual(energy["bits"].mean(), bits, delta=0.01)
            np.testing.assert_allclose(energy["bits"] + energy["return"], energy["total"])

    def test_whole_conversion_at_the_eight_inputs(self):
        for order, expected in INPUT_ENERGY.items():
            _, energy = falsar.test_inputs(counted(order))
            np.testing.assert_allclose(energy, expected, atol=0.06)

    def test_normalised_by_the_unit(self):
        small = falsar.code_energies(counted())["total"]
        large = falsar.code_energies(ideal(cu=2 * CU, cp_p=2 * COUNT_CP, cp_n=2 * COUNT_CP))["total"]
        np.testing.assert_allclose(small, large)

    def test_returned_charge_not_credited(self):
        # N side's M half up to VCM lifts its top plate against the L half held at VREF
        before = falsar.track_levels()
        after = before.copy()
        after[1, :falsar.HALF] = falsar.VCM
        table = np.stack([before, after])[None]
        vref, vcm, vcm_net = falsar.state_charges(table, ideal())
        self.assertEqual(vref[0, 1], 0.0)
        self.assertAlmostEqual(vcm[0, 1] / (CU * 1.0), 64 * 0.25)

    def test_bottom_parasitic_on_moves_up(self):
        before = falsar.track_levels()
        up = before.copy()
        up[0, 0] = falsar.VREF
        plain = falsar.state_charges(np.stack([before, up])[None], ideal())[0][0, 1]
        loaded = falsar.state_charges(np.stack([before, up])[None], ideal(bottom_parasitic=0.1 * CU))[0][0, 1]
        self.assertAlmostEqual((loaded - plain) / CU, 32 * 0.1)

        middle = before.copy()
        middle[0, 0] = falsar.VCM
        plain = falsar.state_charges(np.stack([middle, up])[None], ideal())[0][0, 1]
        loaded = falsar.state_charges(np.stack([middle, up])[None], ideal(bottom_parasitic=0.1 * CU))[0][0, 1]
        self.assertAlmostEqual((loaded - plain) / CU, 32 * 0.1 * 0.5)

        # a series pair shows one unit's bottom plate to its driver
        pair = before.copy()
        pair[1, 6] = falsar.VREF
        plain = falsar.state_charges(np.stack([before, pair])[None], ideal())[0][0, 1]
        loaded = falsar.state_charges(np.stack([before, pair])[None], ideal(bottom_parasitic=0.1 * CU))[0][0, 1]
        self.assertAlmostEqual((loaded - plain) / CU, 0.1)

        # moves down draw nothing for the parasitic
        plain = falsar.state_charges(np.stack([up, before])[None], ideal())[0][0, 1]
        loaded = falsar.state_charges(np.stack([up, before])[None], ideal(bottom_parasitic=0.1 * CU))[0][0, 1]
        self.assertEqual(loaded, plain)
        plain = falsar.state_charges(np.stack([up, middle])[None], ideal())[2][0, 1]
        loaded = falsar.state_charges(np.stack([up, middle])[None], ideal(bottom_parasitic=0.1 * CU))[2][0, 1]
        self.assertEqual(loaded, plain)

    def test_bottom_parasitic_of_each_group(self):
        before = falsar.track_levels()
        up = before.copy()
        up[0, 0] = falsar.VREF
        table = np.stack([before, up])[None]
        groups = np.zeros((2, falsar.GROUPS))
        groups[0, 0] = 2.0 * CU
        plain = falsar.state_charges(table, ideal())[0][0, 1]
        loaded = falsar.state_charges(table, ideal(bottom_parasitic=groups.tolist()))[0][0, 1]
        self.assertAlmostEqual((loaded - plain) / CU, 2.0)
        groups[0, 0], groups[1, 0] = 0.0, 2.0 * CU
        loaded = falsar.state_charges(table, ideal(bottom_parasitic=groups.tolist()))[0][0, 1]
        self.assertAlmostEqual((loaded - plain) / CU, 0.0)

    def test_group_caps_of_the_array_in_use(self):
        nominal = falsar.code_energies(ideal())["total"]
        given = falsar.code_energies(ideal(group_caps=falsar.nominal_caps().tolist()))["total"]
        np.testing.assert_allclose(given, nominal)
        heavier = falsar.nominal_caps()
        heavier[0, 0] *= 1.02
        codes = falsar.convert([0.26, 0.24], ideal(group_caps=heavier.tolist()), noise=False)["codes"]
        plain = falsar.convert([0.26, 0.24], ideal(), noise=False)["codes"]
        self.assertFalse(np.array_equal(codes, plain))

    def test_driver_charge_by_transition(self):
        before = falsar.track_levels()
        after = before.copy()
        after[0, 0] = falsar.VREF
        after[1, 1] = falsar.VCM
        after[0, 8] = falsar.VSS
        table = np.stack([before, after])[None]
        charges = {"vss_vref": 5e-15, "vss_vcm": 1e-15, "vref_vss": 0.25e-15, "vcm_vref": 9e-15}
        plain = falsar.state_charges(table, ideal())[0][0, 1]
        loaded = falsar.state_charges(table, ideal(driver_charge=charges))[0][0, 1]
        self.assertAlmostEqual((loaded - plain) / 1e-15, 5 + 1 + 0.25)

    def test_kickback_only_into_groups_at_vref(self):
        kick = 1e-17
        nothing = np.full((2, falsar.GROUPS), falsar.VSS, dtype=np.int8)
        nothing[:, falsar.HALF:] = falsar.VCM
        vref, vcm, _ = falsar.state_charges(still(nothing, falsar.STATES), ideal(kick_charge=kick))
        self.assertEqual(vref.sum(), 0.0)
        self.assertEqual(vcm.sum(), 0.0)

        eight = nothing.copy()
        eight[1, 2] = falsar.VREF
        sixteen = nothing.copy()
        sixteen[0, 1] = falsar.VREF
        one = falsar.state_charges(still(eight, falsar.STATES), ideal(kick_charge=kick))[0]
        two = falsar.state_charges(still(sixteen, falsar.STATES), ideal(kick_charge=kick))[0]
        np.testing.assert_allclose(one[0, :10], 8 * kick)
        np.testing.assert_allclose(two[0, :10], 16 * kick)
        self.assertEqual(one[0, 10:].sum(), 0.0)

    def test_kickback_in_a_whole_conversion(self):
        kick = 0.01 * CU
        for order in falsar.ORDERS:
            levels = falsar.switching_table(falsar.code_decisions(np.arange(falsar.CODES)), order)
            held = np.where(levels[:, :10] == falsar.VREF, falsar.nominal_caps(), 0).sum(axis=(1, 2, 3))
            plain = falsar.energies(levels, counted(order))["bits"]
            kicked = falsar.energies(levels, counted(order, kick_charge=kick))["bits"]
            np.testing.assert_allclose(kicked - plain, 0.01 * held)


class MismatchTest(unittest.TestCase):
    def test_arrays_draw_each_unit(self):
        caps = falsar.draw_arrays(400, 0.01, seed=5)
        self.assertAlmostEqual(np.std(caps[:, :, 0]) / (0.01 * math.sqrt(32)), 1.0, delta=0.1)
        self.assertAlmostEqual(np.mean(caps[:, :, 6]), 0.5, delta=0.001)
        self.assertAlmostEqual(np.std(caps[:, :, 6]) / (0.01 / math.sqrt(8)), 1.0, delta=0.1)
        one = falsar.draw_arrays(10, 0.01, seed=5, sides=1)
        np.testing.assert_array_equal(one[:, 1], np.broadcast_to(falsar.nominal_caps()[1], (10, 16)))
        self.assertGreater(np.std(one[:, 0, 0]), 0)

    def test_one_side_paper_order(self):
        errors = falsar.linearity(counted("paper"), sides=1)
        self.assertAlmostEqual(errors["dnl"], 0.225, delta=0.02)
        self.assertAlmostEqual(errors["inl_endpoint"], 0.228, delta=0.02)

    def test_both_sides(self):
        errors = falsar.linearity(counted("paper"))
        self.assertAlmostEqual(errors["dnl"], 0.31, delta=0.02)
        self.assertAlmostEqual(errors["inl"], 0.27, delta=0.02)
        self.assertAlmostEqual(errors["inl_endpoint"], 0.31, delta=0.02)
        errors = falsar.linearity(counted("built"))
        self.assertAlmostEqual(errors["dnl"], 0.17, delta=0.02)
        self.assertAlmostEqual(errors["inl"], 0.19, delta=0.02)
        self.assertAlmostEqual(errors["inl_endpoint"], 0.31, delta=0.02)

    def test_largest_rms_in_both_orders(self):
        values = np.array([[3.0, 1.0, 0.0], [-3.0, 1.0, 0.0]])
        self.assertEqual(falsar.largest_rms(values), 3.0)
        self.assertEqual(falsar.largest_rms(values[:, ::-1]), 3.0)

    def test_linearity_errors_in_both_orders(self):
        # one code twice as wide, first near the bottom, then near the top
        for wide in (2, 1019):
            widths = np.ones(1022)
            widths[wide] = 2.0
            edges = np.concatenate([[0.0], np.cumsum(widths)])[None]
            errors = falsar.linearity_errors(edges)
            lsb = 1023 / 1022
            self.assertAlmostEqual(errors["dnl"][0, wide], 2 / lsb - 1)
            self.assertAlmostEqual(errors["dnl"][0].max(), 2 / lsb - 1)
            step = 1 - 1 / lsb
            self.assertAlmostEqual(np.abs(errors["inl_endpoint"][0]).max(),
                                   max(wide * step, 1 - (wide + 2) * step), places=9)
            self.assertLess(np.abs(errors["inl"][0]).max(), np.abs(errors["inl_endpoint"][0]).max())


class CommandTest(unittest.TestCase):
    def write(self, content):
        handle = tempfile.NamedTemporaryFile("w", suffix=".json", delete=False)
        handle.write(content)
        handle.close()
        self.addCleanup(os.unlink, handle.name)
        return handle.name

    def run_model(self, path):
        return subprocess.run([sys.executable, SCRIPT, "--params", path], capture_output=True, text=True)

    def good(self):
        return {
            "vref": 1.0, "vcm": 0.5, "temperature": 85.0, "cu": CU, "cp_p": COUNT_CP, "cp_n": COUNT_CP,
            "bottom_parasitic": 0.0, "group_caps": None, "offset_v": {"0": 1e-3, "0.25": 1e-3, "0.5": 1e-3},
            "noise_v_rms": 2.4e-4, "ktc": True, "driver_charge": {"vss_vref": 0.0}, "kick_charge": 0.0,
            "unit_sigma": 0.01, "order": "built",
        }

    def test_group_lists_must_be_two_by_sixteen(self):
        for value in ([[1.0] * 16], [[1.0] * 16, [1.0] * 15], [[1.0] * 16, ["x"] * 16], 3.0):
            values = self.good()
            values["group_caps"] = value
            self.assertEqual(self.run_model(self.write(json.dumps(values))).returncode, 1, value)
        values = self.good()
        values["bottom_parasitic"] = [[0.0] * 16, [-1e-15] * 16]
        self.assertEqual(self.run_model(self.write(json.dumps(values))).returncode, 1)

    def test_figures(self):
        result = self.run_model(self.write(json.dumps(self.good())))
        self.assertEqual(result.returncode, 0, result.stderr)
        figures = dict(line.split(" = ") for line in result.stdout.splitlines() if " = " in line)
        self.assertAlmostEqual(float(figures["energy_cvref2"]), 39.5, delta=0.05)
        self.assertAlmostEqual(float(figures["energy_cvref2_paper_order"]), 39.1, delta=0.05)
        self.assertAlmostEqual(float(figures["dnl_rms_lsb"]), 0.17, delta=0.02)
        self.assertAlmostEqual(float(figures["dnl_rms_lsb_paper_order"]), 0.31, delta=0.02)
        for number in range(1, 9):
            self.assertIn(f"code_{number}", figures)
            self.assertIn(f"energy_{number}", figures)
        self.assertIn("estimate", result.stdout)

    def test_ideal_case(self):
        # ideal switches and capacitors, Cp of 3.6 units a side
        result = self.run_model(IDEAL_CASE)
        self.assertEqual(result.returncode, 0, result.stderr)
        figures = {name: float(value) for name, value in
                   (line.split(" = ") for line in result.stdout.splitlines() if " = " in line)}
        expected = {
            "energy_cvref2": 39.5, "energy_bits_cvref2": 8.57, "energy_cvref2_paper_order": 39.1,
            "energy_bits_cvref2_paper_order": 6.64, "sndr_db": 60.96, "cm_low_v": 0.257, "cm_high_v": 0.5,
        }
        for name, value in expected.items():
            self.assertAlmostEqual(figures[name], value, delta=0.05, msg=name)
        for number, value in enumerate(INPUT_ENERGY["built"], start=1):
            self.assertAlmostEqual(figures[f"energy_{number}"], value, delta=0.06)
        self.assertEqual([figures[f"code_{number}"] for number in range(1, 9)],
                         [38, 196, 380, 509, 514, 669, 854, 985])
        self.assertNotIn("estimate", result.stdout)

    def test_missing_key_fails(self):
        params = self.good()
        del params["kick_charge"]
        result = self.run_model(self.write(json.dumps(params)))
        self.assertNotEqual(result.returncode, 0)
        self.assertIn("kick_charge", result.stderr)

    def test_garbled_values_fail(self):
        for name, value in (("vref", "one volt"), ("order", "monotonic"), ("cu", -1e-15),
                            ("offset_v", {"0": 1e-3}), ("driver_charge", {"vss_gnd": 1e-15}),
                            ("ktc", 1), ("noise_v_rms", None)):
            params = self.good()
            params[name] = value
            result = self.run_model(self.write(json.dumps(params)))
            self.assertNotEqual(result.returncode, 0, name)
            self.assertIn(name, result.stderr)

    def test_unknown_key_fails(self):
        params = self.good()
        params["gain"] = 1.0
        self.assertNotEqual(self.run_model(self.write(json.dumps(params))).returncode, 0)

    def test_unreadable_files_fail(self):
        self.assertNotEqual(self.run_model(self.write("{vref: 1.0")).returncode, 0)
        self.assertNotEqual(self.run_model(self.write("[1, 2]")).returncode, 0)
        self.assertNotEqual(self.run_model("/nonexistent/params.json").returncode, 0)


if __name__ == "__main__":
    unittest.main()
