# ----------------------------------------------------------------------------
# __init__.py    edge-by-edge model of the mackerel_phase loop
# ----------------------------------------------------------------------------
from .blocks import ModelError
from .fit import check, from_blocks, load, save
from .loop import Loop, settling
from .figures import figures
