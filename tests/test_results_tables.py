"""Tests of scripts/results_tables.py on spec tables with known rows."""
import shutil
import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
import results_tables as tables  # noqa: E402

CASE = ROOT / "tests" / "cases" / "results_tables" / "table.md"


class ResultsTables(unittest.TestCase):
    def setUp(self):
        self.rows_of = tables.spec_rows(ROOT)
        self.folder = Path(tempfile.mkdtemp())

    def tearDown(self):
        shutil.rmtree(self.folder)

    def write(self, text):
        path = self.folder / "table.md"
        path.write_text(text)
        return path

    def test_known_rows(self):
        rows = tables.read_table(CASE)
        lines = tables.table_lines([("signoff/osavia.toml", rows)], self.rows_of)
        self.assertEqual(lines[2], "| function | Whole circuit: count-ratio error against the resistance "
                         "ratio, every corner | at least -3, at most 3 | -0.5 | % | ss_cold | met | "
                         "extraction, RTL in Icarus (d_cosim) | whole (osavia) |")
        self.assertIn("| slow and fast Liberty corners |", lines[3])
        self.assertEqual(len(lines), 4)

    def test_missing_table_fails(self):
        with self.assertRaises(tables.TableError):
            tables.read_table(self.folder / "none.md")

    def test_garbled_line_fails(self):
        text = CASE.read_text().replace("| met |\n", "| met\n", 1)
        with self.assertRaises(tables.TableError):
            tables.read_table(self.write(text))

    def test_unknown_row_fails(self):
        text = CASE.read_text().replace("Whole circuit", "Half circuit", 1)
        rows = tables.read_table(self.write(text))
        with self.assertRaises(tables.TableError):
            tables.table_lines([("signoff/osavia.toml", rows)], self.rows_of)

    def test_block_needs_markers(self):
        with self.assertRaises(tables.TableError):
            tables.replace_block("no markers here\n", ["x"], "README.md")
        text = f"a\n{tables.BEGIN}\nold\n{tables.END}\nb\n"
        self.assertEqual(tables.replace_block(text, ["new"], "README.md"),
                         f"a\n{tables.BEGIN}\nnew\n{tables.END}\nb\n")


if __name__ == "__main__":
    unittest.main()
