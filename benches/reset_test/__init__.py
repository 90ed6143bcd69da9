# ----------------------------------------------------------------------------
# __init__.py    Icarus reset test of dll_control
# ----------------------------------------------------------------------------
from .run import ResetTestError, reset_unknowns
