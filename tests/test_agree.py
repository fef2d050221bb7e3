import os
import sys
import unittest
from unittest import mock

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "benches"))
import agree  # noqa: E402
from model_params import BenchError  # noqa: E402


class Setting(unittest.TestCase):
    def speed_of(self, text):
        environment = {} if text is None else {"SIGNOFF_SPEED": text}
        with mock.patch.dict(os.environ, environment, clear=False):
            if text is None:
                os.environ.pop("SIGNOFF_SPEED", None)
            return agree.setting()

    def test_known_settings(self):
        self.assertEqual(self.speed_of("0"), 0)
        self.assertEqual(self.speed_of("1"), 1)
        self.assertEqual(self.speed_of("0.0"), 0)
        self.assertEqual(agree.DECKS[self.speed_of("0")], "benches/dc4_slow.sp")
        self.assertEqual(agree.DECKS[self.speed_of("1")], "benches/dc4_fast.sp")

    def test_the_locked_row_gives_no_speed(self):
        self.assertEqual(self.speed_of(None), 1)

    def test_garbled_speed_fails(self):
        for text in ("2", "0.5", "-1", "slow", "1 MS/s"):
            with self.assertRaises(BenchError, msg=text):
                self.speed_of(text)


if __name__ == "__main__":
    unittest.main()
