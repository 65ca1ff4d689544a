# ------------------------------------------------------------------------------
# constants.py -- code range, trim point and reference figures
# ------------------------------------------------------------------------------

from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

# trim code
CODE_MIN   = 0
CODE_MAX   = 63
RESET_CODE = 25

# trim point and target
TRIM_TEMP_C = 27
TRIM_VDD_V  = 1.2
TARGET_HZ   = 1.0e6

# kq_ctrl's clock, at most
REFERENCE_CLOCK_HZ = 48e6
