"""Sizing tool for the back end of a continuous-time delta-sigma modulator on IHP SG13G2."""

import os

# the tool's matrices are tiny, so BLAS threads only spin; set before numpy loads
for _variable in ("OPENBLAS_NUM_THREADS", "OMP_NUM_THREADS", "MKL_NUM_THREADS"):
    os.environ.setdefault(_variable, "1")

__version__ = "0.1.0"
