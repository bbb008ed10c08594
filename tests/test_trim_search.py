import sys
import unittest
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import trim_search  # noqa: E402


def log_of(values):
    return "\n".join(f"vout_code {code} = {value}" for code, value in enumerate(values))


ALL = list(range(16))


class ParseOutputs(unittest.TestCase):
    def test_reads_every_code(self):
        values = [1.7 + 0.009 * code for code in range(16)]
        text = "Circuit: trim search\n" + log_of(values) + "\nngspice done\n"
        self.assertEqual(trim_search.parse_outputs(text, ALL), dict(enumerate(values)))

    def test_reads_the_codes_asked_for(self):
        text = "vout_code 7 = 1.79\nvout_code 9 = 1.81\n"
        self.assertEqual(trim_search.parse_outputs(text, [7, 9]), {7: 1.79, 9: 1.81})

    def test_missing_code_fails(self):
        values = [1.8] * 16
        text = log_of(values).replace("vout_code 5 = 1.8\n", "")
        with self.assertRaises(ValueError):
            trim_search.parse_outputs(text, ALL)

    def test_code_not_asked_for_fails(self):
        text = "vout_code 7 = 1.79\nvout_code 9 = 1.81\n"
        with self.assertRaises(ValueError):
            trim_search.parse_outputs(text, [7])

    def test_garbled_value_fails(self):
        text = log_of([1.8] * 16).replace("vout_code 3 = 1.8", "vout_code 3 = nan?x")
        with self.assertRaises(ValueError):
            trim_search.parse_outputs(text, ALL)

    def test_repeated_code_fails(self):
        text = log_of([1.8] * 16) + "\nvout_code 2 = 1.9"
        with self.assertRaises(ValueError):
            trim_search.parse_outputs(text, ALL)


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

    def test_codes_read_in_part(self):
        self.assertEqual(trim_search.nearest_code({4: 1.81, 5: 1.803, 6: 1.796})[0], 5)


class Search(unittest.TestCase):
    def test_prediction_from_the_nominal_step(self):
        # 1 % high at code 8 asks for two steps down
        self.assertEqual(trim_search.predicted_code(1.8 * 1.01), 6)
        self.assertEqual(trim_search.predicted_code(1.8), 8)

    def test_prediction_stays_in_range(self):
        self.assertEqual(trim_search.predicted_code(1.8 * 1.2), 0)
        self.assertEqual(trim_search.predicted_code(1.8 * 0.8), 15)

    def test_walks_on_while_the_best_is_at_an_edge(self):
        self.assertEqual(trim_search.unread_neighbours({5: 1.81, 6: 1.805, 7: 1.802}), [8])
        self.assertEqual(trim_search.unread_neighbours({5: 1.81, 6: 1.8, 7: 1.79}), [])
        self.assertEqual(trim_search.unread_neighbours({0: 1.79, 1: 1.795}), [2])
        self.assertEqual(trim_search.unread_neighbours({14: 1.79, 15: 1.795}), [])


if __name__ == "__main__":
    unittest.main()
