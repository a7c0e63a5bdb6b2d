"""intoc: which node of a stage owns its bandwidth."""

import os

# One BLAS thread: the matrices are small, and spare BLAS threads spin against the ngspice
# process and the other runs of a busy machine.
for _variable in ("OPENBLAS_NUM_THREADS", "OMP_NUM_THREADS", "MKL_NUM_THREADS"):
    os.environ.setdefault(_variable, "1")

__version__ = "0.1.0"
