# KLayout macro: the gesteer PCell library in the GUI
import os
import sys

# let KLayout import gesteer from this checkout
sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
import gesteer.pcells  # noqa: E402

gesteer.pcells.register()
