import math
import os
import sys
import tempfile
import unittest
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))
import tables  # noqa: E402


def written(text):
    handle = tempfile.NamedTemporaryFile("w", suffix=".txt", delete=False)
    handle.write(text)
    handle.close()
    return Path(handle.name)


class ReadColumns(unittest.TestCase):
    def test_known_file(self):
        path = written(" v(g)  i(vd) \n 0.0 1e-9\n 0.5 2e-9\n")
        self.assertEqual(tables.read_columns(path), {"v(g)": [0.0, 0.5], "i(vd)": [1e-9, 2e-9]})

    def test_falling_sweep(self):
        path = written(" v-sweep  i(vd)\n 0.0 1e-9\n -0.5 2e-9\n")
        self.assertEqual(tables.read_columns(path), {"v-sweep": [0.0, -0.5], "i(vd)": [1e-9, 2e-9]})

    def test_missing_file_fails(self):
        with self.assertRaises(tables.SimulationError):
            tables.read_columns("/nonexistent/out.txt")

    def test_garbled_files_fail(self):
        for text in ("a b\n1 x\n", "a b\n1 2 3\n", "a b\n", "a b\n1 nan\n", "a a\n1 2\n", ""):
            with self.subTest(text=text), self.assertRaises(tables.SimulationError):
                tables.read_columns(written(text))


class ReadMeasures(unittest.TestCase):
    def test_values_and_failures(self):
        log = "Doing analysis\nfall0_0             =  1.500000e-06 targ=  2.5e-06 trig=  1.0e-06\nrise0_0 = failed\n"
        self.assertEqual(tables.read_measures(log), {"fall0_0": 1.5e-6, "rise0_0": None})


class FiguresOfMerit(unittest.TestCase):
    def test_weak_inversion_exponential(self):
        # id = I0 exp(vgs / (n UT)) gives gm/ID = 1 / (n UT) at every point above the leakage floor
        slope = 1.4 * 0.025852
        vgs = [index * 0.01 for index in range(40)]
        current = [1e-15 + 1e-12 * math.exp(volts / slope) for volts in vgs]
        gm = [1e-12 * math.exp(volts / slope) / slope for volts in vgs]
        model = "sky130_fd_pr__nfet_01v8"
        columns = {"v(g)": vgs}
        sign, lengths = tables.MOS_DEVICES["nfet_01v8"]
        for index, _ in enumerate(lengths):
            for vds in tables.MOS_VDS:
                tag = f"{index}_{round(vds * 1000)}"
                for name, values in (("id", current), ("gm", gm), ("gds", [g / 100 for g in gm]), ("cgg", [1e-15] * 40), ("vth", [0.4] * 40)):
                    columns[f"@m.x{tag}.m{model}[{name}]"] = values
        rows = list(tables.mos_rows("nfet_01v8", "tt", 27, columns))
        self.assertTrue(rows)
        for row in rows:
            self.assertAlmostEqual(row["gm_id"], 1 / slope, delta=0.02 / slope)
            self.assertAlmostEqual(row["gm_gds"], 100)
            self.assertAlmostEqual(row["ft"], row["gm"] / (2 * math.pi * 1e-15))
        # the leakage floor lies below the gm/ID peak and is dropped
        self.assertGreater(min(row["vgs"] for row in rows), 0)

    def test_zero_current_fails(self):
        with self.assertRaises(ValueError):
            tables.figures_of_merit(0, 1e-9, 1e-11, 1e-15, 1)


class Resistors(unittest.TestCase):
    def test_temperature_coefficients_known(self):
        for tc1, tc2 in ((500e-6, 1e-6), (-2470e-6, 2.7e-6)):
            values = {temp: 1e6 * (1 + tc1 * (temp - 27) + tc2 * (temp - 27) ** 2) for temp in tables.RES_TEMPS}
            fitted = tables.temperature_coefficients(values, 27)
            self.assertAlmostEqual(fitted[0], tc1, delta=1e-9)
            self.assertAlmostEqual(fitted[1], tc2, delta=1e-11)

    def test_temperature_coefficients_need_reference(self):
        with self.assertRaises(ValueError):
            tables.temperature_coefficients({0: 1.0, 70: 1.1, 35: 1.05}, 27)
        with self.assertRaises(ValueError):
            tables.temperature_coefficients({27: 1.0, 70: 1.1}, 27)

    def test_split_ends_either_order(self):
        for lengths in ((20, 60), (60, 20)):
            by_length = {length: 995 * length + 963 for length in lengths}
            slope, ends = tables.split_ends(by_length)
            self.assertAlmostEqual(slope, 995)
            self.assertAlmostEqual(ends, 963)
        with self.assertRaises(ValueError):
            tables.split_ends({20: 1.0})

    def test_fits_from_rows(self):
        rows = [{"corner": "tt", "resistor": "r", "w": 0.35, "l": length, "temp": temp,
                 "r": (1000 * length * (1 + 500e-6 * (temp - 27)) + 700 * (1 - 400e-6 * (temp - 27)))}
                for temp in tables.RES_TEMPS for length in (20, 60)]
        (fit,) = tables.resistor_fits(rows)
        self.assertAlmostEqual(fit["ohm_per_um"], 1000)
        self.assertAlmostEqual(fit["ends_ohm"], 700)
        self.assertAlmostEqual(fit["tc1_ppm"], 500, places=6)
        self.assertAlmostEqual(fit["ends_tc1_ppm"], -400, places=6)

    def test_resistor_rows_need_every_temperature_and_resistor(self):
        sweep = [0, 27, 35, 70]
        columns = {"temp-sweep": sweep}
        for name, (_, _, lengths) in tables.RESISTORS.items():
            columns |= {f"v({name}_{length})": [1e-3] * len(sweep) for length in lengths}
        with self.assertRaises(tables.SimulationError):
            list(tables.resistor_rows("tt", columns))
        columns["temp-sweep"] = [0, 17.5, 27, 35, 52.5, 70]
        for name in columns:
            columns[name] = columns[name][:1] * 6 if name != "temp-sweep" else columns[name]
        self.assertEqual(len(list(tables.resistor_rows("tt", columns))), 6 * 8)
        del columns["v(res_high_po_20)"]
        with self.assertRaises(tables.SimulationError):
            list(tables.resistor_rows("tt", columns))


class Switches(unittest.TestCase):
    def test_on_resistance_and_leakage(self):
        sweep = [index * 0.001 for index in range(55)]
        columns = {"v(d)": sweep}
        for width in tables.SWITCH_WIDTHS:
            tag = round(width * 100)
            columns[f"i(von{tag})"] = [volts / (850 / width) for volts in sweep]
            columns[f"i(voff{tag})"] = [-1e-12 * width] * len(sweep)
        for row in tables.switch_rows("tt", 27, columns):
            self.assertAlmostEqual(row["ron"], 850 / row["w"], delta=1e-6)
            self.assertAlmostEqual(row["ioff"], 1e-12 * row["w"])

    def test_dead_switch_fails(self):
        columns = {"v(d)": [0, 0.002, 0.01, 0.054]}
        for width in tables.SWITCH_WIDTHS:
            tag = round(width * 100)
            columns[f"i(von{tag})"] = [0.0] * 4
            columns[f"i(voff{tag})"] = [0.0] * 4
        with self.assertRaises(tables.SimulationError):
            list(tables.switch_rows("tt", 27, columns))


class Delay(unittest.TestCase):
    def test_known_delay(self):
        measures = {f"{edge}{i}_{j}": 5e-6 for i in range(len(tables.DELAY_CURRENTS))
                    for j in range(len(tables.DELAY_LOADS)) for edge in ("fall", "rise")}
        rows = list(tables.delay_rows("tt", 27, 1.8, measures))
        first = rows[0]
        self.assertEqual((first["current"], first["load"], first["edge"]), (2e-9, 5e-15, "fall"))
        self.assertAlmostEqual(first["k"], 5e-6 * 2e-9 / (5e-15 * 1.8))

    def test_missing_or_failed_measure_fails(self):
        for broken in ({}, {"fall0_0": None}):
            with self.subTest(broken=broken), self.assertRaises(tables.SimulationError):
                list(tables.delay_rows("tt", 27, 1.8, broken))


class Lookup(unittest.TestCase):
    rows = [{"device": "n", "vgs": vgs, "gm_id": 25 - 10 * vgs, "id_w": 1e-9 * 10 ** (2 * vgs)} for vgs in (0.2, 0.4, 0.6, 0.8)]

    def test_interpolates_falling_given(self):
        self.assertAlmostEqual(tables.lookup(self.rows, "gm_id", "vgs", 20, device="n"), 0.5)
        self.assertAlmostEqual(tables.lookup(self.rows, "vgs", "gm_id", 0.5, device="n"), 20)

    def test_outside_or_not_monotonic_fails(self):
        with self.assertRaises(ValueError):
            tables.lookup(self.rows, "gm_id", "vgs", 30, device="n")
        with self.assertRaises(ValueError):
            tables.lookup(self.rows, "gm_id", "vgs", 20, device="p")
        bent = self.rows + [{"device": "n", "vgs": 1.0, "gm_id": 22, "id_w": 1e-7}]
        with self.assertRaises(ValueError):
            tables.lookup(bent, "gm_id", "vgs", 20, device="n")

    def test_load_missing_table_fails(self):
        with self.assertRaises(FileNotFoundError):
            tables.load("mos.csv", "/nonexistent")


class Kit(unittest.TestCase):
    def test_no_model_library_fails(self):
        saved = os.environ.get("PDK_ROOT")
        os.environ["PDK_ROOT"] = "/nonexistent"
        try:
            with self.assertRaises(tables.SimulationError):
                tables.model_lines("tt", "typical")
        finally:
            if saved is None:
                del os.environ["PDK_ROOT"]
            else:
                os.environ["PDK_ROOT"] = saved

    def test_resistor_card_temperature_coefficients(self):
        # the kit's cards: res_high_po body +514 ppm/C about 30 C, res_xhigh_po -2470 ppm/C, lost by ngspice
        files, _ = tables.simulate(tables.resistor_deck("tt"), ["res.txt"])
        fits = {row["resistor"]: row for row in tables.resistor_fits(list(tables.resistor_rows("tt", files["res.txt"])))}
        self.assertAlmostEqual(fits["res_high_po"]["tc1_ppm"], 510, delta=15)
        self.assertAlmostEqual(fits["res_xhigh_po"]["tc1_ppm"], 0, delta=5)
        self.assertAlmostEqual(fits["res_xhigh_tc"]["tc1_ppm"], -2470, delta=30)
        self.assertAlmostEqual(fits["res_high_po"]["ohm_per_um"], 325 / 0.3265, delta=20)


if __name__ == "__main__":
    unittest.main()
