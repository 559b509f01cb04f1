import unittest

from helpers import CONSTANTS, write

from model import package

BODY = "\n".join(f"  localparam int {name} = {value};" for name, value in CONSTANTS.items())


class PackageTest(unittest.TestCase):
    def test_reads_every_needed_name(self):
        path = write(f"package zebel_pkg;\n  // a comment = 3;\n{BODY}\nendpackage\n", ".sv")
        self.assertEqual(package.read(path), CONSTANTS)

    def test_sized_and_hex_literals(self):
        text = BODY.replace("= 4096;", "= 16'h1000;").replace("= 16;\n  localparam int TRIM_CYCLES", "= 5'd16;\n  localparam int TRIM_CYCLES")
        values = package.read(write(f"package p;\n{text}\nendpackage\n", ".sv"))
        self.assertEqual(values["LOCKED_DEPTH"], 4096)
        self.assertEqual(values["START_CYCLES"], 16)

    def test_missing_name_fails(self):
        text = BODY.replace("  localparam int TOUCH_UP_BITS = 3;", "")
        with self.assertRaisesRegex(ValueError, "missing TOUCH_UP_BITS"):
            package.read(write(f"package p;\n{text}\nendpackage\n", ".sv"))

    def test_garbled_value_fails(self):
        text = BODY.replace("LOCK_WINDOW = 16", "LOCK_WINDOW = 2 * WIDTH")
        with self.assertRaisesRegex(ValueError, "garbled LOCK_WINDOW"):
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
