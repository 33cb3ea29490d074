import pathlib
import re
import sys
import tempfile
import unittest

import numpy as np

from boatswain import measure, spice
from boatswain.measure import MeasurementError
from tests.listing import Case
from tests.lock_cases import lock_cases, phase_error

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "benches"))
import loop  # noqa: E402

VDD = 0.7
T_RING = 1 / loop.F_TARGET


def pwl(edges, high_time, t, rise=10e-12):
    """Samples on t of a clock that rises at each edge time and stays high for high_time."""
    points_t, points_v = [0.0], [0.0]
    for edge in edges:
        points_t += [edge - rise / 2, edge + rise / 2, edge + high_time - rise / 2,
                     edge + high_time + rise / 2]
        points_v += [0.0, VDD, VDD, 0.0]
    return np.interp(t, points_t, points_v)


def changed(params, change):
    """params with each named entry replaced, or removed where its new value is None."""
    params = dict(params)
    for name, value in change.items():
        if value is None:
            del params[name]
        else:
            params[name] = value
    return params


class TransistorRecord:
    """A synthetic transistor run: REF with its 1 ns step, a divider and prescaler counting the
    same ring edges, VCTRL answering the step, and a constant supply current."""

    def __init__(self, ratio=loop.N_LOOP, prescale=8, vctrl_slope=-1.0, offset=-3e-12):
        k = np.arange(loop.TR_CYCLES)
        ref = loop.REF_OFFSET + k * loop.T_REF + np.where(k >= loop.TR_STEP_CYCLE, loop.STEP, 0.0)
        after = np.maximum(k - loop.TR_STEP_CYCLE, 0)
        self.err = offset - np.where(k >= loop.TR_STEP_CYCLE,
                                     loop.STEP * np.exp(-after / 10) * np.cos(after / 5), 0.0)
        div = (ref + self.err)[loop.TR_ALIGN_CYCLE:]
        self.t_release = div[0] - 2.7e-9

        # ring edges spread evenly between DIV edges, `ratio` to an interval
        ring = np.concatenate([np.linspace(a, b, ratio, endpoint=False)
                               for a, b in zip(div[:-1], div[1:])])
        self.t_stop = loop.REF_OFFSET + loop.TR_CYCLES * loop.T_REF
        tail = div[-1] + T_RING * np.arange(int((self.t_stop - div[-1]) / T_RING))
        ring = np.r_[div[0] - T_RING * np.arange(60, 0, -1), ring, tail]
        clk8 = ring[3::prescale] + 20e-12

        self.t = np.arange(0, self.t_stop, 2e-12)
        t_step = loop.REF_OFFSET + loop.TR_STEP_CYCLE * loop.T_REF
        vctrl = 0.35 + vctrl_slope * 2e-3 * np.clip((self.t - t_step) / loop.T_REF, 0, 10)
        self.vectors = {"REF": pwl(ref, loop.T_REF / 2, self.t),
                        "DIV": pwl(div + 35e-12, loop.T_REF / 2, self.t),
                        "CLKOUT": pwl(ring + 10e-12, T_RING / 2, self.t),
                        "CLK8": pwl(clk8, 4 * T_RING, self.t),
                        "VCTRL": vctrl,
                        "IDD": np.full_like(self.t, -0.8e-3)}
        self.ref = ref


class TransistorFiguresTest(Case):
    def test_locked_record(self):
        record = TransistorRecord()
        figures, t_ref, err = loop.transistor_figures(record.t, record.vectors, VDD, record.t_release)
        self.assertEqual(figures["count_error"], 0)
        self.assertEqual(figures["count_target"], 25)
        self.assertEqual(figures["correction_sign"], 1)
        self.assertAlmostEqual(figures["power_mw"], 0.56, delta=1e-6)
        self.assertAlmostEqual(figures["settled_phase_error_ps"], -3 + 35, delta=0.2)
        self.assertLess(figures["lock_error_ps"], 0.5)
        self.assertAlmostEqual(figures["f_out_ghz"], 5.0, delta=0.01)
        self.assertLess(figures["spur_dbc"], -60)
        expected = record.err[loop.TR_ALIGN_CYCLE + 1:] + 35e-12
        np.testing.assert_allclose(err, expected[:err.size], atol=0.2e-12)
        self.assertEqual(err.size, expected.size)

    def test_wrong_ratio_fails_the_count(self):
        for ratio in (19, 21):
            with self.subTest(ratio=ratio):
                record = TransistorRecord(ratio=ratio)
                figures, _, _ = loop.transistor_figures(record.t, record.vectors, VDD, record.t_release)
                self.assertGreaterEqual(figures["count_error"], 1)

    def test_wrong_prescaler_fails_the_count(self):
        record = TransistorRecord(prescale=7)
        figures, _, _ = loop.transistor_figures(record.t, record.vectors, VDD, record.t_release)
        self.assertGreaterEqual(figures["count_error"], 3)

    def test_wrong_correction(self):
        record = TransistorRecord(vctrl_slope=1.0)
        figures, _, _ = loop.transistor_figures(record.t, record.vectors, VDD, record.t_release)
        self.assertEqual(figures["correction_sign"], -1)

    def test_swapped_columns(self):
        record = TransistorRecord()
        for first, second in (("DIV", "CLK8"), ("REF", "DIV")):
            with self.subTest(first=first, second=second):
                vectors = dict(record.vectors)
                vectors[first], vectors[second] = vectors[second], vectors[first]
                with self.assertRaises(MeasurementError):
                    loop.transistor_figures(record.t, vectors, VDD, record.t_release)

    def test_lost_div_edge(self):
        record = TransistorRecord()
        vectors = dict(record.vectors)
        gap = (record.t > record.ref[60] - 1e-9) & (record.t < record.ref[60] + 2.5e-9)
        vectors["DIV"] = np.where(gap, 0.0, vectors["DIV"])
        with self.assertRaises(MeasurementError):
            loop.transistor_figures(record.t, vectors, VDD, record.t_release)


class SettlingFiguresTest(Case):
    def record(self, err=None, lock=True, cal_fail=False):
        k = np.arange(120)
        ref = loop.REF_OFFSET + k * loop.T_REF
        t_handoff = ref[40] + 30e-12
        if err is None:
            err = -1.2e-9 * np.exp(-np.arange(79) / 8)
        div = ref[41:] + err
        t = np.arange(0, ref[-1] + loop.T_REF, 2e-12)
        vectors = {"REF": pwl(ref, loop.T_REF / 2, t), "DIV": pwl(div, loop.T_REF / 2, t),
                   "PFD_EN": np.where(t > t_handoff, VDD, 0.0),
                   "VCTRL": np.full_like(t, 0.36),
                   "LOCK": np.where(t > ref[100] + 1e-9, VDD * lock, 0.0),
                   "CAL_FAIL": np.where(t > ref[90], VDD * cal_fail, 0.0)}
        for name, width, value in (("BAND", 4, 9), ("TRIM", 6, 37)):
            for bit in range(width):
                vectors[f"{name}{bit}"] = np.full_like(t, VDD * ((value >> bit) & 1))
        return t, vectors, err, ref

    def test_record_from_hand_off(self):
        t, vectors, err, ref = self.record()
        figures, t_ref, measured = loop.settling_figures(t, vectors, VDD)
        np.testing.assert_allclose(t_ref, ref[41:], atol=1e-13)
        np.testing.assert_allclose(measured, err, atol=1e-13)
        self.assertEqual((figures["settling_band"], figures["settling_trim"]), (9, 37))
        self.assertAlmostEqual(figures["handoff_us"], (ref[40] + 30e-12) * 1e6, delta=1e-5)
        self.assertAlmostEqual(figures["acquisition_lock_error_ps"],
                               np.max(np.abs(err[-16:] - err[-4:].mean())) * 1e12, delta=0.1)
        self.assertEqual(figures["settling_cal_fail"], 0)
        self.assertAlmostEqual(figures["settling_lock_us"], (ref[100] + 1e-9) * 1e6, delta=1e-5)

    def test_no_hand_off_fails(self):
        t, vectors, _, _ = self.record()
        vectors["PFD_EN"] = np.zeros_like(t)
        with self.assertRaises(MeasurementError):
            loop.settling_figures(t, vectors, VDD)

    def test_extra_div_edge_fails(self):
        t, vectors, _, ref = self.record()
        runt = (t > ref[80] + 2.5e-9) & (t < ref[80] + 2.7e-9)
        vectors["DIV"] = np.where(runt, VDD, vectors["DIV"])
        with self.assertRaises(MeasurementError):
            loop.settling_figures(t, vectors, VDD)

    def test_lock_cases(self):
        for name, (err, lock, cal_fail, refusal) in lock_cases().items():
            with self.subTest(name):
                t, vectors, _, _ = self.record(err[-79:], lock, cal_fail)
                if not refusal:
                    figures, _, _ = loop.settling_figures(t, vectors, VDD)
                    self.assertAlmostEqual(figures["acquisition_lock_offset_ps"], 4.0, delta=0.01)
                    self.assertAlmostEqual(figures["acquisition_lock_slope_ps"], 0.0, delta=0.01)
                    continue
                with self.assertRaises(MeasurementError) as caught:
                    loop.settling_figures(t, vectors, VDD)
                self.assertIn(refusal, str(caught.exception))

    def test_slope_known_answer(self):
        for sign in (1, -1):
            with self.subTest(sign=sign):
                t, vectors, _, _ = self.record(phase_error(sign * 10e-12, sign * 0.08e-12, 79))
                figures, _, _ = loop.settling_figures(t, vectors, VDD)
                self.assertAlmostEqual(figures["acquisition_lock_slope_ps"], sign * 0.08, delta=0.005)
                self.assertAlmostEqual(figures["acquisition_lock_offset_ps"], sign * 9.88, delta=0.01)

    def test_flag_between_levels_fails(self):
        for name in ("LOCK", "CAL_FAIL"):
            with self.subTest(name):
                t, vectors, _, _ = self.record()
                vectors[name] = np.full_like(t, VDD / 2)
                with self.assertRaises(MeasurementError):
                    loop.settling_figures(t, vectors, VDD)


class CharacterisationUseTest(Case):
    def params(self):
        vctrl = np.linspace(0, 0.7, 15)
        return {"vctrl_grid_v": vctrl, "vsn_grid_v": 0.05 + 0.6 * vctrl,
                "band04_hz": np.where(vctrl < 0.08, 0.0, 3.5e9 + 3e9 * vctrl),
                "div_restart_edges": 14.0, "div_delay_s": 36e-12, "ring_gate_load_f": 7.5e-15}

    def test_ring_curve_drops_the_stopped_points(self):
        vsn, freq = loop.ring_curve(self.params(), 4)
        self.assertEqual(vsn.size, 13)
        self.assertAlmostEqual(freq[0], 3.5e9 + 3e9 * 0.1, delta=1)
        np.testing.assert_allclose(vsn, 0.05 + 0.6 * np.linspace(0, 0.7, 15)[2:])

    def test_ring_curve_garbled(self):
        for label, change in {"missing band": {"band04_hz": None},
                              "missing vsn": {"vsn_grid_v": None},
                              "falling": {"band04_hz": np.linspace(6e9, 4e9, 15)},
                              "short vsn": {"vsn_grid_v": np.linspace(0, 0.5, 14)},
                              "below target": {"band04_hz": np.linspace(3e9, 4.9e9, 15)},
                              "stopped": {"band04_hz": np.zeros(15)}}.items():
            with self.subTest(label), self.assertRaises(MeasurementError):
                loop.ring_curve(changed(self.params(), change), 4)

    def test_ring_gain(self):
        self.assertAlmostEqual(loop.ring_gain(self.params(), 4, 0.7), 3e9, delta=1e3)

    def test_divider_and_load(self):
        self.assertEqual(loop.divider_fit(self.params()), (14, 36e-12))
        self.assertEqual(loop.gate_load(self.params()), 7.5e-15)
        for change in ({"div_restart_edges": 14.5}, {"div_restart_edges": 0.0},
                       {"div_delay_s": -1e-12}, {"div_delay_s": 2e-9}):
            params = self.params() | change
            with self.subTest(change=change), self.assertRaises(MeasurementError):
                loop.divider_fit(params)
        for name in ("div_restart_edges", "div_delay_s"):
            params = self.params()
            del params[name]
            with self.subTest(name), self.assertRaises(MeasurementError):
                loop.divider_fit(params)
        for params in ({}, {"ring_gate_load_f": 0.0}, {"ring_gate_load_f": 8.0}):
            with self.subTest(params=params), self.assertRaises(MeasurementError):
                loop.gate_load(params)

    def test_release_puts_the_first_div_edge_on_the_aligned_reference_edge(self):
        t_release = loop.release_time(3, 14, 35e-12)
        first_div = t_release + 13.5 * T_RING + 35e-12
        self.assertAlmostEqual(first_div, loop.REF_OFFSET + 3 * loop.T_REF, delta=1e-15)
        self.assertAlmostEqual(loop.release_time(3, 15, 35e-12), t_release - T_RING, delta=1e-15)


class ModelErrorTest(Case):
    def records(self, scale=1.0, shift=0.0):
        k = np.arange(100)
        response = np.where(k >= 12, -1e-9 * np.exp(-(k - 12) / 10) * np.cos((k - 12) / 5), 0.0)
        t_ref = 1e-9 + k * loop.T_REF + np.where(k >= 12, loop.STEP, 0.0)
        return t_ref[4:], response[4:], t_ref + shift, scale * response

    def test_same_response_other_time_origin(self):
        t_ref, err, t_model, err_model = self.records(shift=7e-9)
        self.assertAlmostEqual(loop.model_error_pct(t_ref, err, t_model, err_model), 0.0, delta=1e-9)

    def test_scaled_response(self):
        t_ref, err, t_model, err_model = self.records(scale=1.2)
        self.assertAlmostEqual(loop.model_error_pct(t_ref, err, t_model, err_model), 20.0, delta=1e-6)
        self.assertAlmostEqual(loop.model_error_pct(t_model, err_model, t_ref, err), 20.0, delta=1e-6)

    def test_short_or_stepless_record_fails(self):
        t_ref, err, t_model, err_model = self.records()
        with self.assertRaises(MeasurementError):
            loop.model_error_pct(t_ref, err, t_model[:40], err_model[:40])
        with self.assertRaises(MeasurementError):
            loop.model_error_pct(t_ref, err, 1e-9 + np.arange(100) * loop.T_REF, err_model)


class FakeCorner:
    name = "nokit"
    process = "tt"
    vdd = VDD

    def include_lines(self, folder, blocks=None):
        return "".join(f".include {name}.sp\n" for name in ["header"] + list(blocks or []))


def curve_params():
    params = CharacterisationUseTest().params()
    vctrl = params["vctrl_grid_v"]
    for band in range(16):
        params[f"band{band:02d}_hz"] = np.where(vctrl < 0.08, 0.0, (3.5 + 0.2 * band) * 1e9 + 3e9 * vctrl)
    params["band15_hz"] = np.where(vctrl < 0.65, 0.0, 9e9)
    return params


class DeckTest(Case):
    def test_fill(self):
        folder = pathlib.Path(self.id())
        template = pathlib.Path(__file__).resolve().parent / "cases" / "loop_fill.sp"
        self.assertEqual(loop.fill(template, {"a": 1, "b": "x y"}), "title\nV1 1 0 1\n* x y and 1\n")
        for values in ({"a": 1}, {"a": 1, "b": 2, "c": 3}):
            with self.subTest(values=values), self.assertRaises(spice.SimulationError):
                loop.fill(template, values)
        self.assertFalse(folder.exists())

    def test_transistor_deck_codes(self):
        start = {"band": 9, "trim": 37, "vctrl_v": 0.35, "vint_v": 0.34}
        with tempfile.TemporaryDirectory() as folder:
            deck, t_stop = loop.transistor_deck(FakeCorner(), folder, start, 9.5e-9, ("3e10", "3p"))
        self.assertIsNone(re.search(r"@\w+@", deck))
        self.assertAlmostEqual(t_stop, loop.REF_OFFSET + loop.TR_CYCLES * loop.T_REF, delta=1e-15)
        lines = deck.splitlines()
        values = {line.split()[0]: line.split()[3] for line in lines if line.startswith("V")}
        for name, value, width in (("band", 9, 4), ("trim", 37, 6), ("p", 4, 4)):
            for k in range(width):
                with self.subTest(name=name, bit=k):
                    self.assertEqual(values[f"V{name}{k}"], f"{{{(value >> k) & 1}*vdd}}")
        self.assertIn(".include divider.sp", lines)
        self.assertIn(".option klu rshunt=3e10", lines)
        self.assertIn("tran 1p 4.410000e-07 0 3p", lines)
        self.assertIn("pwl(0 {vdd} 9.500000e-09 {vdd} 9.525000e-09 0)", deck)
        self.assertIn(".ic v(xpll.vctrl)=0.3500 v(xpll.vint)=0.3400", deck)

    def test_settling_deck(self):
        curves = loop.band_curves(curve_params(), 4)
        with tempfile.TemporaryDirectory() as folder:
            deck, t_stop = loop.settling_deck(FakeCorner(), folder, "loop_logic", curves, 7.5e-15,
                                              (14, 36e-12), ("trap", "5p"))
            curve = (pathlib.Path(folder) / "ring_curve.sp").read_text()
        self.assertIsNone(re.search(r"@\w+@", deck))
        self.assertIn("Bfreq FREQ", curve)
        self.assertIn("ring_phase ratio=20 hold=6.5", deck)
        self.assertIn(".ic v(xring.count)=6.5", deck)
        self.assertIn("tran 1p 2.801000e-06 0 5p uic", deck)
        self.assertIn("method=trap", deck)
        self.assertIn("delay=3.600000e-11", deck)
        self.assertIn('sim_args=["loop_logic"]', deck)
        self.assertIn("TRIM4 TRIM5 IBN", deck)
        self.assertIn("d_trim5 d_trim4 d_trim3 d_trim2 d_trim1 d_trim0", deck)
        self.assertEqual([v for v in loop.SETTLING_VECTORS if v.startswith("TRIM")],
                         [f"TRIM{k}" for k in range(6)])

    def test_settling_ladder_by_process(self):
        self.assertEqual(loop.settling_ladder("tt")[0], ("gear", "10p"))
        self.assertEqual(loop.settling_ladder("ss")[0], ("gear", "10p"))
        self.assertEqual(loop.settling_ladder("ff")[0], ("gear", "7p"))
        self.assertEqual(loop.settling_ladder("ff"), loop.settling_ladder("tt")[1:])
        self.assertEqual(loop.settling_ladder("ff")[-1], loop.settling_ladder("tt")[-1])

    def test_settling_deck_default_numerics(self):
        curves = loop.band_curves(curve_params(), 4)
        with tempfile.TemporaryDirectory() as folder:
            deck, _ = loop.settling_deck(FakeCorner(), folder, "loop_logic", curves, 7.5e-15,
                                         (14, 36e-12))
        self.assertIn("tran 1p 2.801000e-06 0 10p uic", deck)
        self.assertIn("method=gear", deck)

    def test_columns_by_name(self):
        data = np.arange(12.0).reshape(3, 4)
        t, vectors = loop.columns(data, ["A", "B", "C"])
        np.testing.assert_array_equal(t, [0, 4, 8])
        np.testing.assert_array_equal(vectors["C"], [3, 7, 11])
        with self.assertRaises(spice.SimulationError):
            loop.columns(data, ["A", "B"])


class BandCurvesTest(Case):
    def test_every_running_band(self):
        curves = loop.band_curves(curve_params(), 4)
        self.assertEqual(sorted(curves), list(range(15)))
        vsn, freq = curves[11]
        self.assertEqual(vsn.size, 13)
        self.assertAlmostEqual(freq[0], 5.7e9 + 0.3e9, delta=1)

    def test_garbled(self):
        for label, change in {"missing band": {"band07_hz": None},
                              "short band": {"band07_hz": np.ones(14) * 5e9},
                              "falling vsn": {"vsn_grid_v": np.linspace(0.5, 0.1, 15)},
                              "chosen band stopped": {"band04_hz": np.zeros(15)}}.items():
            with self.subTest(label), self.assertRaises(MeasurementError):
                loop.band_curves(changed(curve_params(), change), 4)


# The phase-domain ring of the settling deck, alone: VSN ramps so that the frequency of band 11
# rises from 6.45 to 7.45 GHz, and DIV_RST falls at 10 ns.
RING_TEST = """phase ring known answer
.param vdd=0.7
{ring}
.include ring_curve.sp
Vdd VDD 0 0.7
Vvsn VSN 0 pwl(0 0.2 60n 0.4)
Vb0 BAND0 0 {b0}
Vb1 BAND1 0 {b1}
Vb2 BAND2 0 {b2}
Vb3 BAND3 0 {b3}
Vrst DIV_RST 0 pwl(0 0.7 10n 0.7 10.025n 0)
Xcurve VSN BAND0 BAND1 BAND2 BAND3 FREQ ring_curve
Xring VDD FREQ DIV_RST DIV CLK8 ring_phase ratio=20 hold=5.5 delay=70p
.ic v(xring.count)=5.5
.option klu method=gear
.control
set wr_singlescale
set wr_vecnames
tran 1p 60n 0 20p uic
wrdata ring.dat v(DIV) v(CLK8) v(FREQ)
echo ANALYSIS_DONE
.endc
.end
"""


class PhaseRingTest(Case):
    """DIV and CLK8 edges of the deck's ring against the exact crossings of the integrated phase."""

    def run_ring(self, band):
        text = loop.SETTLING_DECK.read_text()
        ring = text[text.index(".subckt ring_phase"):text.index(".ends", text.index(".subckt ring_phase")) + 5]
        levels = {f"b{k}": VDD * ((band >> k) & 1) for k in range(4)}
        with tempfile.TemporaryDirectory() as folder:
            folder = pathlib.Path(folder)
            (folder / "ring_curve.sp").write_text(loop.curve_source(loop.band_curves(curve_params(), 4),
                                                                    VDD, "nokit"))
            spice.run(RING_TEST.format(ring=ring, **levels), folder, "ring")
            t, vectors = loop.columns(spice.read_table(folder / "ring.dat", 3), ["DIV", "CLK8", "FREQ"])
        return t, vectors

    @staticmethod
    def frequency(t, band):
        vsn = 0.2 + 0.2 * t / 60e-9
        vctrl = (vsn - 0.05) / 0.6
        return (3.5 + 0.2 * band) * 1e9 + 3e9 * vctrl

    def crossings(self, band, start, count, period, t_stop, offset):
        """Times at which the integrated phase, from `start` at t=0 or the release, less the delay,
        crosses offset + k * period."""
        grid = np.linspace(start, t_stop, 400001)
        f = self.frequency(grid, band)
        phase = count + np.concatenate([[0], np.cumsum((f[1:] + f[:-1]) / 2 * np.diff(grid))])
        late = phase - 70e-12 * f
        levels = offset + period * np.arange(np.ceil((late[0] - offset) / period), (late[-1] - offset) // period + 1)
        return np.interp(levels, late, grid)

    def test_div_and_clk8_edges(self):
        band = 11
        t, vectors = self.run_ring(band)
        np.testing.assert_allclose(vectors["FREQ"] * 1e9, self.frequency(t, band), rtol=1e-6)

        div = measure.edges(t, vectors["DIV"], VDD / 2)
        release = 10e-9 + 12.5e-12
        exact = self.crossings(band, release, 5.5, 20, t[-1], 0)
        self.assertEqual(div.size, exact.size)
        # The release is integrated over DIV_RST's ramp at the step of that moment, a fixed phase
        # offset of about 0.01 cycle; the edges after it follow the phase to 0.002 cycle (0.3 ps).
        offset = div - exact
        self.assertLess(abs(offset[0]), 3e-12)
        self.assertLess(np.ptp(offset * self.frequency(div, band)), 0.002)

        clk8 = measure.edges(t, vectors["CLK8"], VDD / 2)
        exact = self.crossings(band, 0, 0, 8, t[-1], 4)
        exact = exact[exact > clk8[0] - 50e-12]
        # CLK8 is only sampled at the steps, 20 ps here, and goes to the logic alone
        self.assertEqual(clk8.size, exact.size)
        np.testing.assert_allclose(clk8, exact, atol=20e-12)

    def test_band_code_order(self):
        for band in (1, 8):
            with self.subTest(band=band):
                t, vectors = self.run_ring(band)
                np.testing.assert_allclose(vectors["FREQ"] * 1e9, self.frequency(t, band), rtol=1e-6)


if __name__ == "__main__":
    unittest.main()
