# KLayout macro: registers the gesteer PCell library in KLayout's GUI.
#   PDK_ROOT=/opt/pdk KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout \
#       klayout -e -rm scripts/gesteer_pcells.py
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
import gesteer.pcells  # noqa: E402

gesteer.pcells.register()
