import sys
import tempfile
import unittest
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "model"))

import bench  # noqa: E402

GROUPS = bench.GROUPS


def block_runs(**changes):
    """Block figures of an ideal array with 6.5 fF units, 30 fF of Cp and one known value in each."""
    ratio = {"unit_p_ff": 6.5, "unit_n_ff": 6.5}
    weights = [32, 16, 8, 4, 2, 1, 0.5, 0.5] * 2
    for side in "pn":
        ratio.update({f"ratio_{side}{group}": weights[group] for group in range(GROUPS)})
        ratio.update({f"wire_{side}{group}": 0.0 for group in range(GROUPS)})
        ratio.update({f"cross_{side}{group}": 0.0 for group in range(GROUPS)})
    ratio["wire_p0"] = 20.0
    runs = {
        "cdac_cp": {"cu_ff": 6.3, "cp_p_ff": 30.0, "cp_n_ff": 31.0},
        "cdac_step": {"step_p": -0.48, "step_n": -0.47, "step_p_other": -0.0024, "step_n_other": -0.0047},
        "cdac_ratio": ratio,
        "driver3_charge": {f"extra_{name}_fc": 0.0 for name in bench.TRANSITIONS},
        "comparator_kickback": {"kick_comparison_fc": 6.4},
        "comparator_offset": {"offset_cm0_lsb": 2.0, "offset_cm250_lsb": 1.0, "offset_cm500_lsb": -1.0},
        "comparator_noise": {"noise_lsb": 0.1},
    }
    runs["driver3_charge"]["extra_vcm_vref_fc"] = 4.0
    for bench_name, figures in changes.items():
        runs[bench_name].update(figures)
    return runs


class LogReading(unittest.TestCase):
    def test_values_take_the_last_of_a_name(self):
        text = "noise_lsb = 0.1\nnoise   =  nothing\n  noise_lsb =  2.5e-01 \nsomething else\n"
        self.assertEqual(bench.values(text), {"noise_lsb": 0.25})

    def test_errors_are_found(self):
        self.assertTrue(bench.errors("doAnalyses: TRAN:  Timestep too small; time = 1e-9"))
        self.assertTrue(bench.errors("Error: unknown subckt: x1 a b c"))
        self.assertFalse(bench.errors("error_lsb = 0.5\nmeas tran tend when dmean=0.1 failed!"))

    def test_missing_and_garbled_figures_fail(self):
        with self.assertRaises(bench.BenchError):
            bench.require({"cu_ff": 6.3}, ["cu_ff", "cp_p_ff"], "cdac_cp")
        with self.assertRaises(bench.BenchError):
            bench.require(bench.values("cu_ff = nan\n"), ["cu_ff"], "cdac_cp")
        self.assertEqual(bench.require({"cu_ff": 6.3, "x": 1}, ["cu_ff"], "cdac_cp"), {"cu_ff": 6.3})

    def test_includes_are_put_in_line(self):
        with tempfile.TemporaryDirectory() as folder:
            Path(folder, "sub").mkdir()
            Path(folder, "sub", "inner.spice").write_text("r1 a b 1k")
            Path(folder, "outer.sp").write_text('title\n.include "sub/inner.spice"\n.include /abs/kept.lib\n')
            text = bench.flatten(Path(folder, "outer.sp"))
        self.assertIn("r1 a b 1k", text)
        self.assertIn(".include /abs/kept.lib", text)
        self.assertNotIn("sub/inner.spice", text)


class Parameters(unittest.TestCase):
    def test_units(self):
        params = bench.block_params(block_runs(), 27.0, 1.0, 0.5)
        self.assertAlmostEqual(params.cu, 6.5e-15)
        self.assertAlmostEqual(params.cp_p, 30e-15)
        self.assertAlmostEqual(params.cp_n, 31e-15)
        self.assertAlmostEqual(params.kick_charge, 0.1e-15)
        self.assertAlmostEqual(params.offset_v[0.0], 2 * 1.883e-3)
        self.assertAlmostEqual(params.offset_v[0.5], -1.883e-3)
        self.assertAlmostEqual(params.noise_v_rms, 0.1883e-3)
        self.assertAlmostEqual(params.driver_charge["vcm_vref"], 4e-15)
        self.assertAlmostEqual(params.bottom_parasitic[0][0], 20 * 6.5e-15)
        self.assertEqual(params.bottom_parasitic[1][0], 0.0)
        self.assertAlmostEqual(params.group_caps[0][0], 32.0)
        self.assertTrue(params.ktc)
        self.assertAlmostEqual(params.coupling[0], 0.005)
        self.assertAlmostEqual(params.coupling[1], 0.01)

    def test_coupling_leaves_out_the_bottom_plates_share(self):
        # 128 units of 6.5 fF and 31 fF of Cp on N: 1.0 fF from P's L half moves N by 1.0/863 V
        runs = block_runs(cdac_ratio={"cross_p8": 1.0 / 6.5})
        params = bench.block_params(runs, 27.0, 1.0, 0.5)
        self.assertAlmostEqual(params.coupling[0], (-0.0024 + 1.0 / 863.0) / -0.48)
        self.assertAlmostEqual(params.coupling[1], 0.01)
        self.assertAlmostEqual(params.group_cross[0][8], 1.0 / 6.5)

    def test_offset_outside_the_bracket_fails(self):
        with self.assertRaises(bench.BenchError):
            bench.block_params(block_runs(comparator_offset={"offset_cm250_lsb": 1000}), 27.0, 1.0, 0.5)

    def test_missing_step_fails(self):
        with self.assertRaises(bench.BenchError):
            bench.block_params(block_runs(cdac_step={"step_p": 0.0}), 27.0, 1.0, 0.5)

    def test_unequal_units_keep_each_side(self):
        params = bench.block_params(block_runs(cdac_ratio={"unit_p_ff": 6.0, "unit_n_ff": 7.0}), 27.0, 1.0, 0.5)
        self.assertAlmostEqual(params.cu, 6.5e-15)
        self.assertAlmostEqual(params.group_caps[0][0], 32 * 6.0 / 6.5)
        self.assertAlmostEqual(params.group_caps[1][0], 32 * 7.0 / 6.5)


class Agreement(unittest.TestCase):
    def test_worst_in_either_order(self):
        codes = [10, 200, 300, 400, 500, 600, 700, 800]
        energies = [50.0] * 8
        for worst in (0, 7):
            model_codes = list(codes)
            model_codes[worst] += 3
            model_codes[7 - worst] -= 1
            model_energies = [50.0] * 8
            model_energies[worst] = 40.0
            model_energies[7 - worst] = 55.0
            code_error, energy_error = bench.agreement(model_codes, model_energies, codes, energies)
            self.assertEqual(code_error, 3)
            self.assertAlmostEqual(energy_error, 20.0)

    def test_energy_error_is_against_the_transistors(self):
        _, energy_error = bench.agreement([1] * 8, [60.0] * 8, [1] * 8, [50.0] * 8)
        self.assertAlmostEqual(energy_error, 20.0)

    def transient(self, params, unit_ff):
        codes, energies = bench.falsar.test_inputs(params)
        convert = {"cu_ff": unit_ff, "cpu_s": 1.0}
        for number, (value, code, energy) in enumerate(zip(bench.falsar.TEST_INPUTS, codes, energies), 1):
            convert.update({f"input_{number}": value, f"code_{number}": float(code),
                            f"vref_energy_{number}": energy * params.cu * 1e15 / unit_ff})
        return convert

    def test_energies_are_brought_to_the_switched_unit(self):
        params = bench.block_params(block_runs(), 27.0, 1.0, 0.5)
        lines, (code_error, energy_error) = bench.compare("extracted", params, self.transient(params, 6.3), 1.0)
        self.assertEqual(code_error, 0)
        self.assertLess(energy_error, 1e-6)
        self.assertIn("extracted_code_error_lsb = 0", lines)

    def test_other_inputs_fail(self):
        params = bench.block_params(block_runs(), 27.0, 1.0, 0.5)
        convert = self.transient(params, 6.3)
        convert["input_3"] = 0.3
        with self.assertRaises(bench.BenchError):
            bench.compare("extracted", params, convert, 1.0)

    def test_short_or_empty_runs_fail(self):
        with self.assertRaises(bench.BenchError):
            bench.agreement([1] * 7, [1.0] * 7, [1] * 7, [1.0] * 7)
        with self.assertRaises(bench.BenchError):
            bench.agreement([1] * 8, [1.0] * 8, [1] * 8, [0.0] * 8)


def environment(folder, **changes):
    env = {"SIGNOFF_DIR": str(folder), "SIGNOFF_HEADER": "h.spice", "SIGNOFF_NETLIST": "n.spice",
           "SIGNOFF_TEMP": "27", "SIGNOFF_VREF": "1.0", "SIGNOFF_VCM": "0.5", "SIGNOFF_FAST": "1.0",
           "SIGNOFF_SEED": ""}
    env.update(changes)
    return {name: value for name, value in env.items() if value is not None}


class CornerReading(unittest.TestCase):
    def test_ranges(self):
        self.assertEqual(bench.Corner(environment("x")).fast, 1)
        self.assertEqual(bench.Corner(environment("x", SIGNOFF_FAST="0")).fast, 0)
        self.assertEqual(bench.Corner(environment("x", SIGNOFF_FAST="0.0")).fast, 0)

    def test_missing_range_is_the_fast_one_and_says_so(self):
        corner = bench.Corner(environment("x", SIGNOFF_FAST=None))
        self.assertEqual(corner.fast, 1)
        self.assertTrue(corner.notes)
        self.assertFalse(bench.Corner(environment("x")).notes)

    def test_garbled_range_fails(self):
        for value in ("fast", "0.5", ""):
            with self.assertRaises(bench.BenchError, msg=value):
                bench.Corner(environment("x", SIGNOFF_FAST=value))

    def test_missing_corner_fails(self):
        with self.assertRaises(bench.BenchError):
            bench.Corner(environment("x", SIGNOFF_HEADER=None))
        with self.assertRaises(bench.BenchError):
            bench.Corner(environment("x", SIGNOFF_VREF="one"))

    def test_a_seed_marks_a_mismatch_sample(self):
        self.assertFalse(bench.Corner(environment("x")).sample)
        self.assertFalse(bench.Corner(environment("x", SIGNOFF_SEED=None)).sample)
        self.assertTrue(bench.Corner(environment("x", SIGNOFF_SEED="2")).sample)

    def test_unknown_mode_is_refused(self):
        self.assertEqual(bench.main(["models"]), 2)
        self.assertEqual(bench.main([]), 2)


class TransientParasitic(unittest.TestCase):
    def test_cp_from_alpha(self):
        params = bench.block_params(block_runs(), 27.0, 1.0, 0.5)
        # 128 units of 6.5 fF: alpha 0.9 leaves 832 fF / 9 on the top plate, 0.95 half as much less a bit
        self.assertAlmostEqual(bench.transient_cp({"alpha": 0.9}, params), 832.0 / 9, places=6)
        self.assertAlmostEqual(bench.transient_cp({"alpha": 0.95}, params), 832.0 / 19, places=6)

    def test_impossible_alpha_fails(self):
        params = bench.block_params(block_runs(), 27.0, 1.0, 0.5)
        for alpha in (0.0, 1.0, -0.5, 1.2):
            with self.assertRaises(bench.BenchError):
                bench.transient_cp({"alpha": alpha}, params)


class ModelLines(unittest.TestCase):
    def test_ideal_array_has_no_systematic_error(self):
        params = bench.falsar.Params()
        lines = bench.model_lines(params)
        found = bench.values("\n".join(lines))
        self.assertLess(found["dnl_systematic_lsb"], 1e-6)
        self.assertLess(found["inl_systematic_lsb"], 1e-6)

    def test_a_wrong_group_shows_as_systematic_error(self):
        caps = bench.falsar.nominal_caps()
        caps[0][2] += 0.5
        found = bench.values("\n".join(bench.model_lines(bench.falsar.Params(group_caps=caps.tolist()))))
        self.assertGreater(found["dnl_systematic_lsb"], 0.3)


if __name__ == "__main__":
    unittest.main()
