#!/usr/bin/env python3
"""Count and level tests"""

import os
import sys
import unittest

here = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(here, "tests"))

# Run every test module and print the count line that CI reads
suite = unittest.defaultTestLoader.discover(os.path.join(here, "tests"), top_level_dir=os.path.join(here, "tests"))
result = unittest.TextTestRunner(verbosity=2).run(suite)
failed = len(result.failures) + len(result.errors)
print(f"counts: {result.testsRun - failed} passed, {failed} failed")
sys.exit(0 if result.wasSuccessful() and result.testsRun > 0 else 1)
