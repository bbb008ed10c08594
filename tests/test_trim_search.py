import sys
import unittest
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import trim_search  # noqa: E402


def log_of(values):
    return "\n".join(f"vout_code {code} = {value}" for code, value in enumerate(values))


class ParseOutputs(unittest.TestCase):
    def test_reads_every_code_in_order(self):
        values = [1.7 + 0.009 * code for code in range(16)]
        text = "Circuit: trim search\n" + log_of(values) + "\nngspice done\n"
        self.assertEqual(trim_search.parse_outputs(text), values)

    def test_missing_code_fails(self):
        values = [1.8] * 16
        text = log_of(values).replace("vout_code 5 = 1.8\n", "")
        with self.assertRaises(ValueError):
            trim_search.parse_outputs(text)

    def test_garbled_value_fails(self):
        text = log_of([1.8] * 16).replace("vout_code 3 = 1.8", "vout_code 3 = nan?x")
        with self.assertRaises(ValueError):
            trim_search.parse_outputs(text)

    def test_repeated_code_fails(self):
        text = log_of([1.8] * 16) + "\nvout_code 2 = 1.9"
        with self.assertRaises(ValueError):
            trim_search.parse_outputs(text)


class NearestCode(unittest.TestCase):
    def test_known_answer(self):
        # 9 mV steps from 1.75 V: code 6 gives 1.804 V, 0.222 % high
        values = [1.75 + 0.009 * code for code in range(16)]
        code, error = trim_search.nearest_code(values)
        self.assertEqual(code, 6)
        self.assertAlmostEqual(error, 100 * (1.804 - 1.8) / 1.8, places=6)

    def test_sign_of_a_low_output(self):
        code, error = trim_search.nearest_code([1.79, 1.85])
        self.assertEqual(code, 0)
        self.assertLess(error, 0)

    def test_either_order(self):
        self.assertEqual(trim_search.nearest_code([1.83, 1.801])[0], 1)
        self.assertEqual(trim_search.nearest_code([1.801, 1.83])[0], 0)

    def test_empty_fails(self):
        with self.assertRaises(ValueError):
            trim_search.nearest_code([])


if __name__ == "__main__":
    unittest.main()
