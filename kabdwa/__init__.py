# ------------------------------------------------------------------------------
# __init__.py  -  kabdwa calibration DAC support code
# ------------------------------------------------------------------------------

# Submodules are left out of the package import, so that
# `python3 -m kabdwa.testmode` does not load testmode twice.
