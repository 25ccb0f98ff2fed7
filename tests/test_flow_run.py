import os
import subprocess
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


class FlowRun(unittest.TestCase):

    def test_an_unknown_kit_fails_before_the_flow_starts(self):
        environment = dict(os.environ, FLOW_PLATFORM="nokit")
        result = subprocess.run([os.path.join(ROOT, "flow", "run.sh")], cwd=ROOT, env=environment,
                                capture_output=True, text=True, timeout=60)
        self.assertNotEqual(result.returncode, 0)
        self.assertNotIn("=", result.stdout)
        self.assertIn("nokit", result.stderr)


if __name__ == "__main__":
    unittest.main()
