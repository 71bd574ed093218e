import csv
import shutil
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

SCRIPT = Path(__file__).resolve().parent / "numpy_fit.py"
CORNERS = ("tt", "ss_hot")
VDS_VALUES_V = (0.1, 0.2)
SWEEP_POINTS = 301
SWEEP_STEP_V = 0.001
WIDTH_UM = 2.0
LENGTH_UM = 0.15
LENGTH_MODULATION_PER_V = 0.5
BIASES = ((0.1, 0.15), (0.2, 0.25))
FITS_HEADER = (
    "device,width_um,length_um,sweep,vds_v,density_a_per_m,vgs_v,id_a,gm_s,gm2_a_per_v2,gm3_a_per_v3"
).split(",")

# Cubic Id(Vgs) in amperes, coefficients of Vgs^0 to Vgs^3
CUBICS = {
    "nfet_01v8": (2e-6, 1e-4, 4e-3, 2e-2),
    "pfet_01v8": (1e-6, 5e-5, 1.5e-3, 8e-3),
}


# SYNTHETIC INPUTS

def drain_current(device, vgs, vds):
    a0, a1, a2, a3 = CUBICS[device]
    return (1 + LENGTH_MODULATION_PER_V * vds) * (a0 + a1 * vgs + a2 * vgs**2 + a3 * vgs**3)


def write_sweep(path, device):
    lines = [f" {'v-sweep':<22} {'v(d)':<22} {'i(vsn1)':<22}"]
    for vds in VDS_VALUES_V:
        # Accumulate the step as ngspice does, so Vgs drifts
        vgs = 0.0
        for _ in range(SWEEP_POINTS):
            lines.append(f"{vgs: .15e} {vds: .15e} {drain_current(device, vgs, vds): .15e} ")
            vgs += SWEEP_STEP_V
    path.write_text("\n".join(lines) + "\n")


def fit_rows(device):
    _, a1, a2, a3 = CUBICS[device]
    rows = []
    for vds, vgs in BIASES:
        scale = 1 + LENGTH_MODULATION_PER_V * vds
        current = drain_current(device, vgs, vds)
        rows.append({
            "device": device,
            "width_um": WIDTH_UM,
            "length_um": LENGTH_UM,
            "sweep": f"{device}.dat",
            "vds_v": vds,
            "density_a_per_m": current / (WIDTH_UM * 1e-6),
            "vgs_v": vgs,
            "id_a": current,
            "gm_s": scale * (a1 + 2 * a2 * vgs + 3 * a3 * vgs**2),
            "gm2_a_per_v2": scale * (a2 + 3 * a3 * vgs),
            "gm3_a_per_v3": scale * a3,
        })
    return rows


class NumpyFitCheckTest(unittest.TestCase):

    def setUp(self):
        folder = tempfile.TemporaryDirectory()
        self.addCleanup(folder.cleanup)
        self.limits = Path(folder.name) / "mixer.limits.toml"
        self.sweeps = Path(folder.name) / "characterisation"

        corner_tables = "".join(
            f'[[corner]]\nname = "{corner}"\nprocess = "tt"\nvdd = 1.8\ntemp = 27\n\n' for corner in CORNERS
        )
        self.limits.write_text(f'kind = "analog"\nkit = "sky130"\n\n{corner_tables}')
        self.sweeps.mkdir()
        self.write_summary('kit = "sky130"\nfit_window_v = 0.02\nfit_order = 5\njobs = 2\n')

        self.rows = fit_rows("nfet_01v8") + fit_rows("pfet_01v8")
        for corner in CORNERS:
            (self.sweeps / corner).mkdir()
            for device in CUBICS:
                write_sweep(self.sweeps / corner / f"{device}.dat", device)
            self.write_fits(corner, self.rows)

    # HELPERS

    def write_summary(self, text):
        (self.sweeps / "summary.toml").write_text(text)

    def write_fits(self, corner, rows):
        with open(self.sweeps / corner / "fits.csv", "w", newline="") as stream:
            writer = csv.writer(stream)
            writer.writerow(FITS_HEADER)
            for row in rows:
                writer.writerow([row[name] if isinstance(row[name], str) else repr(row[name]) for name in FITS_HEADER])

    def change_first_row(self, column, value):
        changed = dict(self.rows[0], **{column: value})
        self.write_fits("tt", [changed] + self.rows[1:])

    def change_sweep_line(self, number, text):
        path = self.sweeps / "tt" / "nfet_01v8.dat"
        lines = path.read_text().splitlines()
        lines[number - 1] = text
        path.write_text("\n".join(lines) + "\n")

    def run_check(self):
        return subprocess.run(
            [sys.executable, str(SCRIPT), "--limits", str(self.limits), "--sweeps", str(self.sweeps)],
            capture_output=True,
            text=True,
        )

    def assert_verdict(self, status, verdict):
        result = self.run_check()
        self.assertEqual(result.returncode, status, result.stdout + result.stderr)
        self.assertTrue(result.stdout.endswith(f"numpy fit check: {verdict}\n"), result.stdout)
        return result.stdout

    def assert_cannot_run(self, *names):
        result = self.run_check()
        self.assertNotEqual(result.returncode, 0, result.stdout)
        self.assertNotIn("numpy fit check: pass", result.stdout)
        for name in names:
            self.assertIn(name, result.stderr)

    def assert_scaled(self, column, factors, status, verdict):
        for factor in factors:
            with self.subTest(factor=factor):
                self.change_first_row(column, self.rows[0][column] * factor)
                output = self.assert_verdict(status, verdict)
                if status:
                    self.assertIn("tt: ", output)
                    self.assertIn("fits.csv:2 nfet_01v8", output)

    # AGREEMENT

    def test_exact_values_pass(self):
        output = self.assert_verdict(0, "pass")
        for corner in CORNERS:
            for device in CUBICS:
                self.assertIn(f"{corner} {device}: 2 bias points", output)

    def test_gm_within_two_percent_passes(self):
        self.assert_scaled("gm_s", (1.019, 0.981), 0, "pass")

    def test_gm_beyond_two_percent_fails(self):
        self.assert_scaled("gm_s", (1.021, 0.979), 1, "FAIL")

    def test_gm2_within_two_percent_passes(self):
        self.assert_scaled("gm2_a_per_v2", (1.019, 0.981), 0, "pass")

    def test_gm2_beyond_two_percent_fails(self):
        self.assert_scaled("gm2_a_per_v2", (1.021, 0.979), 1, "FAIL")

    def test_largest_difference_in_either_order(self):
        for factors in ((1.015, 1.005), (1.005, 1.015)):
            with self.subTest(factors=factors):
                nfet = [dict(row, gm_s=row["gm_s"] * factor) for row, factor in zip(self.rows[:2], factors)]
                self.write_fits("tt", nfet + self.rows[2:])
                output = self.assert_verdict(0, "pass")
                self.assertIn("tt nfet_01v8: 2 bias points, largest difference gm 1.478 %", output)

    def test_corner_with_only_nfet_rows_fails(self):
        self.write_fits("ss_hot", fit_rows("nfet_01v8"))
        output = self.assert_verdict(1, "FAIL")
        self.assertIn("ss_hot: ", output)
        self.assertIn("no pfet_01v8 rows", output)

    # MISSING INPUTS

    def test_missing_sweep_file_fails(self):
        (self.sweeps / "tt" / "pfet_01v8.dat").unlink()
        self.assert_cannot_run("pfet_01v8.dat")

    def test_missing_corner_folder_fails(self):
        shutil.rmtree(self.sweeps / "ss_hot")
        self.assert_cannot_run("ss_hot")

    def test_missing_summary_key_fails(self):
        self.write_summary('kit = "sky130"\nfit_window_v = 0.02\n')
        self.assert_cannot_run("summary.toml", "fit_order")

    def test_empty_fits_fails(self):
        self.write_fits("tt", [])
        self.assert_cannot_run("fits.csv")

    # GARBLED INPUTS

    def test_garbled_sweep_line_fails(self):
        self.change_sweep_line(40, " 3.800000000000000e-02  1.000000000000000e-01")
        self.assert_cannot_run("nfet_01v8.dat:40")

    def test_nan_in_sweep_fails(self):
        self.change_sweep_line(50, " 4.800000000000000e-02  1.000000000000000e-01  nan")
        self.assert_cannot_run("nfet_01v8.dat:50")

    def test_sweep_header_without_names_fails(self):
        self.change_sweep_line(1, " 0.000000000000000e+00  1.000000000000000e-01  1.000000000000000e-06")
        self.assert_cannot_run("nfet_01v8.dat:1")

    def test_garbled_fits_value_fails(self):
        self.change_first_row("gm_s", "1.2e-3.4")
        self.assert_cannot_run("fits.csv:2")

    # BIAS OUTSIDE THE SWEEP

    def test_window_past_end_of_sweep_fails(self):
        self.change_first_row("vgs_v", 0.29)
        self.assert_cannot_run("fits.csv:2", "runs past the sweep")

    def test_vds_missing_from_sweep_fails(self):
        self.change_first_row("vds_v", 0.5)
        self.assert_cannot_run("fits.csv:2", "no curve at vds 0.5 V")


if __name__ == "__main__":
    unittest.main()
