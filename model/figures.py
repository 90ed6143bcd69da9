# ----------------------------------------------------------------------------
# figures.py    model figures with dll_control under cocotb
# ----------------------------------------------------------------------------
def figures(params, folder):
    raise NotImplementedError
