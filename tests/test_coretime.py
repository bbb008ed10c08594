import os
import sys
import tempfile
import unittest
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))
import coretime  # noqa: E402


def make_run(root, relative, seconds, name="run.log", command=True):
    folder = root / relative
    folder.mkdir(parents=True)
    log = folder / name
    log.write_text("done\n")
    os.utime(log, (1000.0 + seconds, 1000.0 + seconds))
    if command:
        start = folder / f"{name}.cmd"
        start.write_text("ngspice -b run.sp\n")
        os.utime(start, (1000.0, 1000.0))


class Tally(unittest.TestCase):
    def setUp(self):
        self.directory = tempfile.TemporaryDirectory()
        self.root = Path(self.directory.name)

    def tearDown(self):
        self.directory.cleanup()

    def test_known_answer(self):
        make_run(self.root, "spec/dc/tt", 30)
        make_run(self.root, "spec/dc/slow", 90)
        make_run(self.root, "spec/trim_search/tt", 12, name="command.log")
        benches = coretime.tally(self.root)
        self.assertEqual(benches["spec/dc"], (120.0, 2, 90.0, "slow"))
        self.assertEqual(benches["spec/trim_search"], (12.0, 1, 12.0, "tt"))

    def test_longest_in_either_order(self):
        make_run(self.root, "spec/a/first", 50)
        make_run(self.root, "spec/a/second", 20)
        make_run(self.root, "spec/b/first", 20)
        make_run(self.root, "spec/b/second", 50)
        benches = coretime.tally(self.root)
        self.assertEqual(benches["spec/a"][3], "first")
        self.assertEqual(benches["spec/b"][3], "second")

    def test_log_without_command_line_fails(self):
        make_run(self.root, "spec/dc/tt", 30, command=False)
        with self.assertRaises(ValueError):
            coretime.tally(self.root)

    def test_log_older_than_command_line_fails(self):
        make_run(self.root, "spec/dc/tt", -5)
        with self.assertRaises(ValueError):
            coretime.tally(self.root)

    def test_no_runs_fails(self):
        with self.assertRaises(ValueError):
            coretime.tally(self.root)


if __name__ == "__main__":
    unittest.main()
