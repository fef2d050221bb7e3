import os
import subprocess
import sys
import tempfile
import unittest

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")


def generated(command):
    """Runs a generator (list of arguments, OUT standing for the output file) and returns its text."""
    with tempfile.TemporaryDirectory() as folder:
        out = os.path.join(folder, "out.sch")
        args = [out if word == "OUT" else word for word in command]
        done = subprocess.run([sys.executable, *args], cwd=ROOT, capture_output=True, text=True)
        if done.returncode:
            raise AssertionError(f"{' '.join(command)} failed: {done.stderr}")
        return open(out).read() if "OUT" in command else done.stdout


class GeneratedTest(unittest.TestCase):
    def check(self, committed, command):
        self.assertEqual(generated(command), open(os.path.join(ROOT, committed)).read(),
                         f"{committed} differs from what {command[0]} writes")

    def test_dac(self):
        self.check("cells/gavit_dac.sch", ["cells/gen_dac.py"])

    def test_range(self):
        self.check("cells/gavit_range.sch", ["cells/gen_range.py"])


if __name__ == "__main__":
    unittest.main()
