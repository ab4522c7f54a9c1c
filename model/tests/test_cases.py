import contextlib
import io
import sys
import tempfile
import unittest
from pathlib import Path

from model import cases
from model.tests.ratios_text import BANDPASS, with_q

STUB = f"""#!{sys.executable}
import sys
from pathlib import Path

command, case, *options = sys.argv[1:]
options = dict(zip(options[::2], options[1::2]))
if command != "ratios" or sorted(options) != ["--out"]:
    sys.exit(64)
out = options["--out"]
text = Path(case).read_text()
if text.startswith("# refuse"):
    print("error: refused", file=sys.stderr)
    sys.exit(2)
if not text.startswith("# silent"):
    target = Path(out) / Path(case).stem / "ratios.toml"
    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_text(text)
"""


class Runner(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        root = Path(self.folder.name)
        self.binary = root / "kabquadsizer"
        self.binary.write_text(STUB)
        self.binary.chmod(0o755)
        self.cases = root / "cases"
        self.cases.mkdir()
        self.out = root / "out"
        self.pending = root / "pending"
        self.pending.write_text("sizer:ratios                   unrelated row\n")

    def tearDown(self):
        self.folder.cleanup()

    def add(self, stem, text):
        (self.cases / f"{stem}.toml").write_text(text)

    def listing(self, *stems):
        rows = "".join(f"sizer:zdomain-case:{stem}   known miss\n" for stem in stems)
        self.pending.write_text(self.pending.read_text() + rows)

    def run_cases(self):
        output = io.StringIO()
        with contextlib.redirect_stdout(output):
            status = cases.main([str(self.binary), str(self.cases), str(self.out), str(self.pending)])
        return status, output.getvalue().splitlines()

    def test_all_pass(self):
        self.add("bp1k", BANDPASS)
        status, lines = self.run_cases()
        self.assertEqual(status, 0, lines)
        self.assertEqual(lines[-1], "zdomain cases: 1 cases, 1 pass, 0 listed misses")

    def test_listed_miss_does_not_fail(self):
        self.add("bp1k", BANDPASS)
        self.add("bpq", with_q(5.2))
        self.listing("bpq")
        status, lines = self.run_cases()
        self.assertEqual(status, 0, lines)
        self.assertTrue(any(line.startswith("miss (listed) bpq: q: model") for line in lines), lines)
        self.assertEqual(lines[-1], "zdomain cases: 2 cases, 1 pass, 1 listed misses")

    def test_listed_pass_fails(self):
        self.add("bp1k", BANDPASS)
        self.listing("bp1k")
        status, lines = self.run_cases()
        self.assertEqual(status, 1)
        self.assertTrue(any("sizer:zdomain-case:bp1k must be removed" in line for line in lines), lines)
        self.assertTrue(lines[-1].startswith("zdomain cases: FAIL"))

    def test_unlisted_failure_fails(self):
        self.add("bpq", with_q(5.2))
        status, lines = self.run_cases()
        self.assertEqual(status, 1)
        self.assertTrue(any(line.startswith("FAIL bpq q:") for line in lines), lines)

    def test_empty_folder_fails(self):
        (self.cases / "nested").mkdir()
        (self.cases / "nested" / "bp1k.toml").write_text(BANDPASS)
        status, lines = self.run_cases()
        self.assertEqual(status, 1)
        self.assertIn("no cases", lines[0])

    def test_tool_error_fails(self):
        self.add("refused", "# refuse\n")
        status, lines = self.run_cases()
        self.assertEqual(status, 1)
        self.assertIn("exited with status 2: error: refused", lines[0])

    def test_missing_output_fails(self):
        self.add("silent", "# silent\n")
        status, lines = self.run_cases()
        self.assertEqual(status, 1)
        self.assertIn("wrote no", lines[0])

    def test_stale_row_fails(self):
        self.add("bp1k", BANDPASS)
        self.listing("gone")
        status, lines = self.run_cases()
        self.assertEqual(status, 1)
        self.assertTrue(any("no such case" in line for line in lines), lines)


if __name__ == "__main__":
    unittest.main()
