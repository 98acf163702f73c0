# ----------------------------------------------------------------------
# registers.py  register map and state codes of luazi_ctrl
# ----------------------------------------------------------------------

# ---------------------------------------------------------------- addresses
CTRL        = 0x0
NDIV        = 0x1
BAND        = 0x2
TRIM        = 0x3
GAIN_TARGET = 0x4
STATUS      = 0x5
COUNT       = 0x6
CAL_M       = 0x7
CAL_D       = 0x8
OFS         = 0x9

# ---------------------------------------------------------------- CTRL bits
START    = 0x01
STOP     = 0x02
BAND_OVR = 0x04
TRIM_OVR = 0x08
CLEAR    = 0x10

# ---------------------------------------------------------------- states
IDLE, BIAS_WAIT, BAND_SEARCH, GAIN_TRIM, FREQ_TRACK, PHASE_LOCK, LOCKED, FAIL = range(8)
STATE_NAMES = ("IDLE", "BIAS_WAIT", "BAND_SEARCH", "GAIN_TRIM", "FREQ_TRACK",
               "PHASE_LOCK", "LOCKED", "FAIL")
