#!/usr/bin/env python3
"""Known answers of the fit's own helpers in benches/model_fit.py."""

import sys
import tempfile
import unittest
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2] / "benches"))

import model_fit  # noqa: E402
from spicerun import BenchError  # noqa: E402


class HalfPoint(unittest.TestCase):
    def test_falls_between_points(self):
        # 10 uA in the middle, 6 and 2 uA at 0.1 and 0.05 V: half is 5 uA at 0.0875 V
        v = model_fit.half_point([0.15, 0.1, 0.05], [9e-6, 6e-6, 2e-6], 10e-6)
        self.assertAlmostEqual(v, 0.0875, places=6)

    def test_toward_the_top(self):
        v = model_fit.half_point([0.55, 0.6, 0.65], [9e-6, 6e-6, 2e-6], 10e-6)
        self.assertAlmostEqual(v, 0.6125, places=6)

    def test_first_point_already_low(self):
        self.assertEqual(model_fit.half_point([0.15, 0.1], [4e-6, 1e-6], 10e-6), 0.15)

    def test_never_halves(self):
        self.assertEqual(model_fit.half_point([0.15, 0.1, 0.05], [9e-6, 8e-6, 7e-6], 10e-6), 0.05)


class Derivative(unittest.TestCase):
    def test_quadratic_exact_at_the_ends(self):
        xs = [0.12, 0.2, 0.275, 0.35, 0.425, 0.5, 0.58]
        ys = [3.0 + 2.0 * x - 5.0 * x * x for x in xs]
        for x, slope in zip(xs, model_fit.derivative(xs, ys)):
            self.assertAlmostEqual(slope, 2.0 - 10.0 * x, places=9)


class NetCharges(unittest.TestCase):
    VIS = [0.2, 0.35, 0.5]

    @staticmethod
    def figures(integral, proportional, drift=0.0):
        # two windows of NET_WINDOW cycles, the first drift per cycle away from the second
        n = model_fit.NET_WINDOW
        return {"int_a": n * (integral + drift), "int_b": n * integral,
                "prop_a": n * proportional, "prop_b": n * proportional}

    def test_flat_gives_one_value(self):
        runs = [self.figures(q, 40e-18) for q in (10.0e-18, 10.4e-18, 10.8e-18)]
        points, integral, proportional = model_fit.net_charges(runs, self.VIS)
        self.assertEqual(points, [0.35])
        self.assertAlmostEqual(integral[0] * 1e18, 10.4, places=9)
        self.assertAlmostEqual(proportional * 1e18, 40.0, places=9)

    def test_varying_keeps_every_point(self):
        runs = [self.figures(q, 40e-18) for q in (10e-18, 4e-18, -3e-18)]
        points, integral, _ = model_fit.net_charges(runs, self.VIS)
        self.assertEqual(points, self.VIS)
        for got, expected in zip(integral, (10, 4, -3)):
            self.assertAlmostEqual(got * 1e18, expected, places=9)

    def test_unsettled_refused(self):
        runs = [self.figures(10e-18, 40e-18), self.figures(10e-18, 40e-18, drift=2e-18),
                self.figures(10e-18, 40e-18)]
        with self.assertRaises(BenchError):
            model_fit.net_charges(runs, self.VIS)

    def test_large_charge_within_one_percent(self):
        runs = [self.figures(10e-18, -800e-18) for _ in self.VIS]
        runs[1]["prop_a"] = model_fit.NET_WINDOW * -805e-18
        points, _, proportional = model_fit.net_charges(runs, self.VIS)
        self.assertAlmostEqual(proportional * 1e18, -800.0, places=9)
        runs[1]["prop_a"] = model_fit.NET_WINDOW * -810e-18
        with self.assertRaises(BenchError):
            model_fit.net_charges(runs, self.VIS)

    def test_missing_measure_refused(self):
        runs = [self.figures(10e-18, 40e-18) for _ in self.VIS]
        del runs[2]["prop_b"]
        with self.assertRaises(BenchError):
            model_fit.net_charges(runs, self.VIS)


class WindowCharges(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()

    def tearDown(self):
        self.folder.cleanup()

    def wave(self, times, integral, proportional):
        rows = "".join(f"{t:.9e} {i:.6e} {p:.6e}\n"
                       for t, i, p in zip(times, integral, proportional))
        (Path(self.folder.name) / "wave.txt").write_text("time i(vvi) i(vvr)\n" + rows)

    def test_whole_steps(self):
        # a current ramp of 1 uA/ns into vi and 3 uA into vr, sampled on the window edges
        period = 1 / model_fit.FREF
        wait, n = model_fit.NET_WAIT, model_fit.NET_WINDOW
        times = [k * period / 2 for k in range(2 * (wait + 2 * n) + 3)]
        self.wave(times, [1e3 * t for t in times], [3e-6] * len(times))
        figures = model_fit.net_readings({"dn_width": 2e-11}, self.folder.name, wait)
        edges = [(wait + k * n) * period for k in range(3)]
        for label, (begin, end) in zip("ab", zip(edges, edges[1:])):
            ramp = 1e3 / 2 * (end ** 2 - begin ** 2)
            self.assertAlmostEqual(figures[f"int_{label}"] * 1e18, ramp * 1e18, places=3)
            self.assertAlmostEqual(figures[f"prop_{label}"] * 1e18, 3e-6 * n * period * 1e18,
                                   places=3)
        self.assertEqual(figures["dn_width"], 2e-11)

    def test_edge_not_a_time_point(self):
        period = 1 / model_fit.FREF
        times = [(k + 0.3) * period for k in range(40)]
        self.wave(times, [0.0] * 40, [0.0] * 40)
        with self.assertRaises(BenchError):
            model_fit.net_readings({}, self.folder.name, model_fit.NET_WAIT)

    def test_no_wave(self):
        with self.assertRaises(BenchError):
            model_fit.net_readings({}, self.folder.name, model_fit.NET_WAIT)


class IdleDetector(unittest.TestCase):
    def netlist(self, body):
        path = Path(self.folder.name) / "cells.spice"
        path.write_text(body)
        return {"netlist": str(path)}

    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()

    def tearDown(self):
        self.folder.cleanup()

    def test_arms_both(self):
        env = self.netlist(".subckt pfd vdd vss ref fb\nN1 uarm useen vss vss n\n"
                           "N2 darm dseen vss vss n\n.ends\n")
        line = model_fit.idle_detector(env)
        self.assertEqual(line, ".ic v(xpfd.uarm)={vdd} v(xpfd.useen)=0 "
                               "v(xpfd.darm)={vdd} v(xpfd.dseen)=0\n")

    def test_renamed_node_refused(self):
        env = self.netlist(".subckt pfd vdd vss ref fb\nN1 uarm useen vss vss n\n.ends\n"
                           ".subckt other a\nN2 darm dseen vss vss n\n.ends\n")
        with self.assertRaises(BenchError):
            model_fit.idle_detector(env)


class Grid(unittest.TestCase):
    def test_window_and_beyond(self):
        grid = model_fit.vi_grid(0.7)
        self.assertEqual(len(grid), 7)
        self.assertAlmostEqual(grid[1], 0.2)
        self.assertAlmostEqual(grid[5], 0.5)
        self.assertAlmostEqual(grid[0], 0.12)
        self.assertAlmostEqual(grid[6], 0.58)


class Capacitor(unittest.TestCase):
    TEXT = "CI vi vss {10p*cscale} $ zero\nCvr vr vss {5p*cscale}\nCw vr vss {cwire}\n"

    def test_values(self):
        self.assertAlmostEqual(model_fit.capacitor("CI", self.TEXT), 10e-12, places=18)
        self.assertAlmostEqual(model_fit.capacitor("Cvr", self.TEXT), 5e-12, places=18)

    def test_missing_or_other_form(self):
        for name in ("Cnone", "Cw"):
            with self.assertRaises(BenchError):
                model_fit.capacitor(name, self.TEXT)

    def test_pll_has_both(self):
        self.assertGreater(model_fit.capacitor("CI"), 0)
        self.assertGreater(model_fit.capacitor("Cvr"), 0)


class WarmStart(unittest.TestCase):
    DECK = ("* divider behind a resistor held by .ic\n"
            "V1 top 0 0.7\nR1 top mid 1k\nR2 mid 0 1k\nR3 mid held 1k\nC1 held 0 1p\n"
            ".ic v(held)=0.1\n.temp -40\n.tran 1p 10p\n.end\n")

    def test_every_free_node_from_the_warm_point(self):
        import spicerun
        with tempfile.TemporaryDirectory() as folder:
            line = spicerun.warm_start(self.DECK, Path(folder))
            self.assertTrue((Path(folder) / "warm_start.log").exists())
        self.assertTrue(line.startswith(".nodeset "))
        values = dict(item.split("=") for item in line.split()[1:] if "=" in item)
        self.assertAlmostEqual(float(values["v(top)"]), 0.7, places=6)
        self.assertIn("v(mid)", values)
        self.assertNotIn("v(held)", values)  # an .ic hold stays the deck's own

    def test_unsolvable_gives_nothing(self):
        import spicerun
        deck = "* two sources fight over one node\nV1 a 0 0.7\nV2 a 0 0.5\nR1 a 0 1k\n.op\n.end\n"
        with tempfile.TemporaryDirectory() as folder:
            self.assertEqual(spicerun.warm_start(deck, Path(folder)), "")


if __name__ == "__main__":
    unittest.main()
