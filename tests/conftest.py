"""Test setup."""

import pathlib
import sys

# Put the project root on the path so that tests import the cosal package
sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))
