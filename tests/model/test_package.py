import unittest

from helpers import CONSTANTS, write

from model import package

BODY = "\n".join(f"  localparam int {name} = {value};" for name, value in CONSTANTS.items())


class PackageTest(unittest.TestCase):
    def test_reads_every_needed_name(self):
        path = write(f"package zebel_pkg;\n  // a comment = 3;\n{BODY}\nendpackage\n", ".sv")
        self.assertEqual(package.read(path), CONSTANTS)

    def test_sized_and_hex_literals(self):
        text = BODY.replace("= 4096;", "= 16'h1000;").replace("START_CYCLES = 16", "START_CYCLES = 5'd16")
        text = text.replace("LOCK_TRIM_BITS = 6", "LOCK_TRIM_BITS = 3'b110")
        self.assertIn("5'd16", text)
        values = package.read(write(f"package p;\n{text}\nendpackage\n", ".sv"))
        self.assertEqual(values["LOCKED_DEPTH"], 4096)
        self.assertEqual(values["START_CYCLES"], 16)
        self.assertEqual(values["LOCK_TRIM_BITS"], 6)

    def test_missing_name_fails(self):
        for name in ("START_TRIM_BITS", "LOCK_TRIM_BITS", "LINE_SYNC_STAGES"):
            text = "\n".join(line for line in BODY.splitlines() if f" {name} =" not in line)
            with self.assertRaisesRegex(ValueError, f"missing {name}$"):
                package.read(write(f"package p;\n{text}\nendpackage\n", ".sv"))

    def test_old_touch_up_is_not_needed(self):
        self.assertNotIn("TOUCH_UP_BITS", package.NEEDED)
        text = BODY + "\n  localparam int TOUCH_UP_BITS = 3;"
        self.assertNotIn("TOUCH_UP_BITS", package.read(write(f"package p;\n{text}\nendpackage\n", ".sv")))

    def test_garbled_value_fails(self):
        text = BODY.replace("LOCK_WINDOW = 16", "LOCK_WINDOW = 2 * WIDTH")
        with self.assertRaisesRegex(ValueError, "garbled LOCK_WINDOW"):
            package.read(write(f"package p;\n{text}\nendpackage\n", ".sv"))
        text = BODY.replace("LOCK_TRIM_BITS = 6", "LOCK_TRIM_BITS = 6'")
        with self.assertRaisesRegex(ValueError, "garbled LOCK_TRIM_BITS"):
            package.read(write(f"package p;\n{text}\nendpackage\n", ".sv"))

    def test_commented_out_name_is_missing(self):
        text = BODY.replace("  localparam int LOCKED_DEPTH", "  // localparam int LOCKED_DEPTH")
        with self.assertRaisesRegex(ValueError, "missing LOCKED_DEPTH"):
            package.read(write(f"package p;\n{text}\nendpackage\n", ".sv"))

    def test_package_of_this_tree(self):
        # the sequencer's constants must be there, or the model stops with the names it lacks
        try:
            values = package.read()
        except ValueError as error:
            self.assertRegex(str(error), "zebel_pkg.sv: missing ")
        else:
            self.assertEqual(set(values), set(package.NEEDED))

    def test_missing_file_fails(self):
        with self.assertRaises(OSError):
            package.read("/nonexistent/zebel_pkg.sv")


if __name__ == "__main__":
    unittest.main()
