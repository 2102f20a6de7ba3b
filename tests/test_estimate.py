# ---------------------------------------------------------------------------
# test_estimate.py    known-answer tests of the host IM3 estimate
# ---------------------------------------------------------------------------

import math
import os
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "host" / "estimate.py"
sys.path.insert(0, str(SCRIPT.parent))
import estimate  # noqa: E402

SEED        = 0x2A5AC3E1
CLOCK_HZ    = 16999966.0
TONES_HZ    = (2.000013e6, 2.500029e6)
TONE_PHASES = (0.7, -1.9)
AMPLITUDE   = 0.3
LENGTH      = 1 << 24
NOISE       = 2.0 / 256.0
SIGMAS      = 5.0


# ---------------------------------------------------------------------------
# Reference LFSR, one step at a time
# ---------------------------------------------------------------------------
def reference_codes(seed, count):
    state = seed
    codes = []
    for _ in range(count):
        codes.append(state & 0xFF)
        for _ in range(8):
            state = ((state << 1) & 0x7FFFFFFF) | (((state >> 30) ^ (state >> 27)) & 1)
            if state == 0:
                state = seed
    return np.array(codes, dtype=np.uint8)


# ---------------------------------------------------------------------------
# Synthetic records
# ---------------------------------------------------------------------------
def tone(frequency, amplitude, phase, length=LENGTH):
    cycles = np.mod(frequency / CLOCK_HZ * np.arange(length, dtype=np.float64), 1.0)
    return amplitude * np.cos(2.0 * np.pi * cycles + phase)


def product_frequencies():
    low, high = TONES_HZ
    return 2.0 * low - high, 2.0 * high - low


def product_phases():
    low, high = TONE_PHASES
    return 2.0 * low - high, 2.0 * high - low


# Two tones through v + c3 v^3: each tone gains 9/4 c3 a^3 and each
# product is 3/4 c3 a^3, so c3 follows from the product-to-tone ratio.
def cubic_if(ratio):
    cubic = ratio / (AMPLITUDE ** 2 * (0.75 - 2.25 * ratio))
    signal = tone(TONES_HZ[0], AMPLITUDE, TONE_PHASES[0]) + tone(TONES_HZ[1], AMPLITUDE, TONE_PHASES[1])
    signal += cubic * signal ** 3
    tone_amplitude = AMPLITUDE + 2.25 * cubic * AMPLITUDE ** 3
    product_amplitude = 0.75 * cubic * AMPLITUDE ** 3
    return signal, (tone_amplitude, tone_amplitude, product_amplitude, product_amplitude)


def lines_if(product_dbc):
    signal = tone(TONES_HZ[0], AMPLITUDE, TONE_PHASES[0]) + tone(TONES_HZ[1], AMPLITUDE, TONE_PHASES[1])
    products = [AMPLITUDE * 10.0 ** (level / 20.0) for level in product_dbc]
    for frequency, amplitude, phase in zip(product_frequencies(), products, product_phases()):
        signal += tone(frequency, amplitude, phase)
    return signal, (AMPLITUDE, AMPLITUDE, *products)


# The comparator noise of one dither step also smooths the staircase of
# the 256 thresholds, whose own IM3 is near -100 dBc at 0.3 A.
def write_bits(path, signal, numpy_seed):
    codes = estimate.dither_codes(SEED, signal.size)
    threshold = (255.0 - 2.0 * codes.astype(np.float64)) / 256.0
    noise = np.random.default_rng(numpy_seed).normal(0.0, NOISE, signal.size)
    bits = signal + noise > threshold
    with open(path, "wb") as handle:
        handle.write(f"bhavi-record 1 bits length={signal.size} seed={SEED:08x} clock_hz={CLOCK_HZ}\n".encode())
        handle.write(np.packbits(bits).tobytes())


def write_analog(path, signal):
    with open(path, "wb") as handle:
        handle.write(f"bhavi-record 1 analog length={signal.size} clock_hz={CLOCK_HZ}\n".encode())
        handle.write(signal.astype("<f4").tobytes())


def run_script(*arguments):
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, arguments)],
                          capture_output=True, text=True)


# ---------------------------------------------------------------------------
# LFSR
# ---------------------------------------------------------------------------
class DitherCodes(unittest.TestCase):

    def test_fast_codes_match_steps(self):
        reference = reference_codes(SEED, 100000)
        fast = estimate.dither_codes(SEED, 100000)
        self.assertEqual(int(np.count_nonzero(fast != reference)), 0)

    def test_first_code_is_seed_byte(self):
        self.assertEqual(int(estimate.dither_codes(SEED, 1)[0]), SEED & 0xFF)
        self.assertEqual(int(estimate.dither_codes(0x1234567, 1)[0]), 0x67)

    def test_short_requests(self):
        reference = reference_codes(0x1234567, 300)
        for count in (0, 1, 30, 31, 32, 59, 300):
            self.assertTrue(np.array_equal(estimate.dither_codes(0x1234567, count), reference[:count]))


# ---------------------------------------------------------------------------
# Known answers
# ---------------------------------------------------------------------------
# One decision with subtracted dither has variance 1/3 plus the comparator
# noise, whatever the IF. The full-record DFT then carries white noise of
# N sigma^2 in |X|^2, so an amplitude 2 |X| / N is off by sigma sqrt(2 / N)
# along the line (2e-4 at 2^24 samples), its phase at the first sample by
# twice that over the amplitude, and a tone's frequency by sqrt(3 / (pi^2
# SNR N)) bins with SNR = a^2 / (2 sigma^2) (Cramer-Rao), a product's by
# three times as much. Five of each is allowed; at -40 dBc that is 1e-3 on
# a 3.1e-3 product, so a factor of two or a swap of -36 and -46 dBc
# products (4.8e-3 and 1.5e-3) fails.
#
# Beside the noise, each tone leaks at most a / (pi D) into a line D bins
# away through the rectangular window; the two tones' bound is allowed on
# every amplitude, and 1e-5 bins on every frequency.
class KnownAnswers(unittest.TestCase):

    @classmethod
    def setUpClass(cls):
        cls.folder = tempfile.TemporaryDirectory()

    @classmethod
    def tearDownClass(cls):
        cls.folder.cleanup()

    def check(self, result, expected, variance):
        bin_hz = CLOCK_HZ / LENGTH
        spread = math.sqrt(variance * 2.0 / LENGTH)
        leak = 2.0 * AMPLITUDE / (math.pi * (TONES_HZ[1] - TONES_HZ[0]) / bin_hz)
        snr = AMPLITUDE ** 2 / (2.0 * max(variance, 1e-30))
        bins = math.sqrt(3.0 / (math.pi ** 2 * snr * LENGTH))

        names = ("tone_low", "tone_high", "product_low", "product_high")
        frequencies = (*TONES_HZ, *product_frequencies())
        phases = (*TONE_PHASES, *product_phases())
        for i, name in enumerate(names):
            tone_factor = 1.0 if i < 2 else 3.0
            self.assertLess(abs(result[name] - expected[i]), SIGMAS * spread + leak, name)
            self.assertLess(abs(result[name + "_hz"] - frequencies[i]),
                            (SIGMAS * tone_factor * bins + 1e-5) * bin_hz, name + "_hz")
            error = math.remainder(result[name + "_phase_rad"] - phases[i], 2.0 * math.pi)
            self.assertLess(abs(error), (SIGMAS * 2.0 * spread + leak) / expected[i]
                            + SIGMAS * math.pi * tone_factor * bins, name + "_phase_rad")

        tone_power = (result["tone_low"] ** 2 + result["tone_high"] ** 2) / 2.0
        product_power = (result["product_low"] ** 2 + result["product_high"] ** 2) / 2.0
        self.assertAlmostEqual(result["im3_dbc"], 10.0 * math.log10(product_power / tone_power), places=9)

        true_tone = math.sqrt((expected[0] ** 2 + expected[1] ** 2) / 2.0)
        true_product = math.sqrt((expected[2] ** 2 + expected[3] ** 2) / 2.0)
        allowed = 20.0 * math.log10(1.0 + (SIGMAS * spread + leak) / true_product)
        self.assertLess(abs(result["im3_dbc"] - 20.0 * math.log10(true_product / true_tone)), allowed, "im3_dbc")
        return result

    def check_bits(self, name, signal, expected, numpy_seed):
        path = Path(self.folder.name) / name
        write_bits(path, signal, numpy_seed)
        result = estimate.estimate(estimate.read_record(path))
        variance = 1.0 / 3.0 + NOISE ** 2
        self.check(result, expected, variance)

        tone_power = (expected[0] ** 2 + expected[1] ** 2) / 2.0
        floor = 10.0 * math.log10(4.0 * variance / LENGTH / tone_power)
        self.assertLess(abs(result["noise_floor_dbc"] - floor), 0.2, "noise floor")
        return result

    def test_bits_cubic(self):
        signal, expected = cubic_if(0.01)
        result = self.check_bits("bits_cubic", signal, expected, 11)
        self.assertEqual(result["length"], LENGTH)
        self.assertEqual(result["clock_hz"], CLOCK_HZ)

    def test_bits_unequal(self):
        signal, expected = lines_if((-36.0, -46.0))
        result = self.check_bits("bits_unequal", signal, expected, 12)
        self.assertGreater(result["product_low"], 2.0 * result["product_high"])

    def test_bits_unequal_swapped(self):
        signal, expected = lines_if((-46.0, -36.0))
        result = self.check_bits("bits_swapped", signal, expected, 13)
        self.assertGreater(result["product_high"], 2.0 * result["product_low"])

    # An analog record carries no decision noise: only leakage remains.
    def test_analog_cubic(self):
        signal, expected = cubic_if(0.01)
        path = Path(self.folder.name) / "analog_cubic"
        write_analog(path, signal)
        self.check(estimate.estimate(estimate.read_record(path)), expected, 0.0)

    def test_analog_unequal(self):
        signal, expected = lines_if((-46.0, -36.0))
        path = Path(self.folder.name) / "analog_unequal"
        write_analog(path, signal)
        self.check(estimate.estimate(estimate.read_record(path)), expected, 0.0)


# ---------------------------------------------------------------------------
# Headers and garbled records
# ---------------------------------------------------------------------------
BITS_PAYLOAD = bytes(range(256)) * 32


class Records(unittest.TestCase):

    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.addCleanup(self.folder.cleanup)

    def write(self, name, content):
        path = Path(self.folder.name) / name
        path.write_bytes(content)
        return path

    def assertFails(self, path, reason):
        with self.assertRaises(estimate.RecordError) as caught:
            estimate.read_record(path)
        self.assertIn(reason, str(caught.exception))

    def test_fields_in_any_order(self):
        path = self.write("order", b"bhavi-record 1 bits clock_hz=1.7e7 operator=bench seed=2a5ac3e1 "
                                   b"length=65536\n" + BITS_PAYLOAD)
        record = estimate.read_record(path)
        self.assertEqual((record.kind, record.length, record.seed, record.clock_hz),
                         ("bits", 65536, SEED, 1.7e7))

    def test_analog_header(self):
        path = self.write("analog", b"bhavi-record 1 analog length=65536 clock_hz=16999966.0\n" + bytes(4 * 65536))
        record = estimate.read_record(path)
        self.assertEqual((record.kind, record.length, record.seed), ("analog", 65536, None))

    def test_wrong_magic(self):
        self.assertFails(self.write("magic", b"bhavi-recorder 1 bits length=65536 seed=1 clock_hz=1e7\n"
                                    + BITS_PAYLOAD), "not a bhavi-record file")

    def test_wrong_version(self):
        self.assertFails(self.write("version", b"bhavi-record 2 bits length=65536 seed=1 clock_hz=1e7\n"
                                    + BITS_PAYLOAD), "version")

    def test_short_payload(self):
        self.assertFails(self.write("short", b"bhavi-record 1 bits length=65536 seed=1 clock_hz=1e7\n"
                                    + BITS_PAYLOAD[:-1]), "too short")

    def test_long_payload(self):
        self.assertFails(self.write("long", b"bhavi-record 1 analog length=65536 clock_hz=1e7\n"
                                    + bytes(4 * 65536 + 4)), "too long")

    def test_missing_seed(self):
        self.assertFails(self.write("seed", b"bhavi-record 1 bits length=65536 clock_hz=1e7\n"
                                    + BITS_PAYLOAD), "lacks seed")

    def test_missing_clock(self):
        self.assertFails(self.write("clock", b"bhavi-record 1 bits length=65536 seed=1\n"
                                    + BITS_PAYLOAD), "lacks clock_hz")

    def test_non_numeric_length(self):
        self.assertFails(self.write("length", b"bhavi-record 1 bits length=many seed=1 clock_hz=1e7\n"
                                    + BITS_PAYLOAD), "length=many is not an integer")

    def test_non_numeric_clock(self):
        self.assertFails(self.write("rate", b"bhavi-record 1 bits length=65536 seed=1 clock_hz=fast\n"
                                    + BITS_PAYLOAD), "clock_hz=fast is not a number")

    def test_short_length(self):
        self.assertFails(self.write("tiny", b"bhavi-record 1 bits length=8 seed=1 clock_hz=1e7\n\x00"),
                         "under the minimum")

    def test_empty_file(self):
        self.assertFails(self.write("empty", b""), "empty")

    def test_missing_file(self):
        self.assertFails(Path(self.folder.name) / "absent", "cannot read")

    def test_script_fails_on_short_payload(self):
        path = self.write("short", b"bhavi-record 1 bits length=65536 seed=1 clock_hz=1e7\n" + BITS_PAYLOAD[:100])
        done = run_script(path)
        self.assertEqual(done.returncode, 1)
        self.assertEqual(done.stdout, "")
        self.assertEqual(len(done.stderr.splitlines()), 1)
        self.assertIn("too short", done.stderr)

    def test_script_fails_on_missing_file(self):
        done = run_script(Path(self.folder.name) / "absent")
        self.assertEqual(done.returncode, 1)
        self.assertEqual(len(done.stderr.splitlines()), 1)
        self.assertIn("cannot read", done.stderr)

    def test_script_fails_on_empty_file(self):
        done = run_script(self.write("empty", b""))
        self.assertEqual(done.returncode, 1)
        self.assertIn("empty", done.stderr)

    def test_script_fails_without_tones(self):
        done = run_script(self.write("flat", b"bhavi-record 1 analog length=65536 clock_hz=1e7\n"
                                     + bytes(4 * 65536)))
        self.assertEqual(done.returncode, 1)
        self.assertIn("tone", done.stderr)

    def test_script_usage(self):
        self.assertEqual(run_script().returncode, 2)


if __name__ == "__main__":
    unittest.main()
